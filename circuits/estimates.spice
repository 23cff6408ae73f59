* pre-layout estimates shared by every block

* wire load on every local net, doubled in the wire-load rerun
.param cwire=0.15f

* junction area and perimeter of one source or drain for n fins
* (27 nm fin pitch by a 34 nm diffusion between gates)
.func asd(n) {n*27n*34n}
.func psd(n) {2*(n*27n+34n)}
