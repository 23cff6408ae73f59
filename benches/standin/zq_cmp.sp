.subckt zq_cmp zq zqi sel swap clk out vdd vddq vss params: dvt_a=0 dvt_b=0
bdecide x vss v = ((v(sel) > vdd/2) ? v(zqi) : v(zq)) > vddq/2 ? vdd : 0
ain [x clk] [dx dclk] sa_adc
aff dx dclk null null dout null sa_dff
aout [dout] [out] sa_dac
.ends zq_cmp
