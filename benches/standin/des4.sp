.subckt des4 clk din rst_b wck_in wck_out q0 q1 q2 q3 vdd vss
ain [clk din rst_b wck_in] [dclk ddin drst dwck] sa_adc

* release synchronised on clk
async1 drst dclk null null dsync1 null sa_dff
async2 dsync1 dclk null null dsync2 null sa_dff
arst dsync2 dreset sa_inv

* shift register
ash0 ddin dclk null null ds0 null sa_dff
ash1 ds0 dclk null null ds1 null sa_dff
ash2 ds1 dclk null null ds2 null sa_dff
ash3 ds2 dclk null null ds3 null sa_dff

* divide by four
adiv0 dc1_n dclk null dreset dc0 dc0_n sa_dff
adiv1 dc0 dclk null dreset dc1 dc1_n sa_dff

* word on wck_in, earliest bit in q0
aq0 ds3 dwck null null dq0 null sa_dff
aq1 ds2 dwck null null dq1 null sa_dff
aq2 ds1 dwck null null dq2 null sa_dff
aq3 ds0 dwck null null dq3 null sa_dff
aout [dc1 dq0 dq1 dq2 dq3] [wck_out q0 q1 q2 q3] sa_dac
.ends des4
