.subckt ser4 ck rst_b d0 d1 d2 d3 txclk dout vdd vss
ain [ck rst_b d0 d1 d2 d3] [dck drst dd0 dd1 dd2 dd3] sa_adc
arst drst drst_n sa_inv

* divide by two on ck, held low in reset
adiv ddiv_n dck null drst_n ddiv ddiv_n sa_dff
aclkn ddiv dtxclk_n sa_inv

* capture on the falling txclk, then hold for a whole word from the next rising one
ar0 dd0 dtxclk_n null null dr0 null sa_dff
ar1 dd1 dtxclk_n null null dr1 null sa_dff
ar2 dd2 dtxclk_n null null dr2 null sa_dff
ar3 dd3 dtxclk_n null null dr3 null sa_dff
as0 dr0 ddiv null null ds0 null sa_dff
as1 dr1 ddiv null null ds1 null sa_dff
as2 dr2 ddiv null null ds2 null sa_dff
as3 dr3 ddiv null null ds3 null sa_dff
aout [ddiv ds0 ds1 ds2 ds3] [txclk s0 s1 s2 s3] sa_dac

* one bit on each edge of ck, d0 first
bmux mux vss v = (v(txclk) > vdd/2) ? ((v(ck) > vdd/2) ? v(s0) : v(s1)) : ((v(ck) > vdd/2) ? v(s2) : v(s3))
rout mux dout 1k
cout dout vss 8f
.ends ser4
