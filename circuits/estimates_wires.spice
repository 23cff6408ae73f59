* pre-layout estimates shared by every block, with the wire load doubled for the wire-load rerun

* wire load on every local net, twice the estimate
.param cwire=0.30f

* junction area and perimeter of one source or drain for n fins
* (27 nm fin pitch by a 34 nm diffusion between gates)
.func asd(n) {n*27n*34n}
.func psd(n) {2*(n*27n+34n)}
