* bridges and flip-flops shared by the stand-ins
.model sa_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model sa_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=15e-12 t_fall=15e-12)
.model sa_dff d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model sa_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
