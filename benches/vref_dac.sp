vref_dac ladder fed by vref_boost, with the receiver input on vref

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
ven_amp en_amp 0 {vdd}

* zq_clk and the pump enable, each behind 200 ohm
vclk clk_src 0 pulse(0 {vdd} 1n 20p 20p 980p 2n)
ven en_src 0 {vdd}
rclk clk_src clk 200
ren en_src en 200

* code inputs, each behind 200 ohm from a source that lodq.vref_dac writes
rc0 c0_src c0 200
rc1 c1_src c1 200
rc2 c2_src c2 200
rc3 c3_src c3 200
rc4 c4_src c4 200
rc5 c5_src c5 200
rc6 c6_src c6 200

* pump, ladder and the receiver input that vref drives
xboost clk en top vddq 0 vref_boost
xdac top c0 c1 c2 c3 c4 c5 c6 vref vdd 0 vref_dac
vdata data_src 0 {vdd/2}
rdata data_src data 200
xamp data vref en_amp outp outn vdd 0 rx_amp

* Gear integration, with the largest step set by lodq.vref_dac, which repeats a stalled run at a
* shorter one. At the default trtol the switch gates of the pump overshot by about 10 mV at fast
* against a 1 ps run, which the rating figure would count, and trtol=1 brings them within 3 mV.
.options method=gear trtol=1
