VrefDQ from vref_dac at rx_amp's input, with PRBS7 from the DRAM model through the channel at the pad

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vddq_dram vddq_dram 0 {vddq}
ven_amp en_amp 0 {vdd}

* zq_clk and the pump enable, each behind 200 ohm
vclk clk_src 0 pulse(0 {vdd} 1n 20p 20p 980p 2n)
ven en_src 0 {vdd}
rclk clk_src clk 200
ren en_src en 200

* code inputs and the DRAM's data, each behind 200 ohm from a source that lodq.vref_data writes
rc0 c0_src c0 200
rc1 c1_src c1 200
rc2 c2_src c2 200
rc3 c3_src c3 200
rc4 c4_src c4 200
rc5 c5_src c5 200
rc6 c6_src c6 200
rd d_src d 200

* DRAM driving the read, the channel, and the controller's 60 ohm termination at the pad
vdram_on dram_on_src 0 {vddq}
rdram_on dram_on_src dram_on 200
vdram_off dram_off_src 0 0
rdram_off dram_off_src dram_off 200
xdram dq_far d dram_on dram_off vddq_dram 0 dram_line
xchannel dq dq_far 0 channel
xtermination dq dram_off dram_off dram_on vddq 0 dram_line

* pump, ladder and the receiver
xboost clk en top vddq 0 vref_boost
xdac top c0 c1 c2 c3 c4 c5 c6 vref vdd 0 vref_dac
xamp dq vref en_amp outp outn vdd 0 rx_amp

.options method=gear
