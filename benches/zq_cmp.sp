zq_cmp decisions at 1 mV either side of vddq/2, plain and swapped, at 500 MHz

.include loads.sp

* mV decisions need a tighter Newton tolerance than the default
.options reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* zq_clk, rising edges at 0.5, 2.5 and 4.5 ns
vclk clk_src 0 pulse(0 {vdd} 0.49n 20p 20p 0.98n 2n)
rclk clk_src clk 200

* control levels
vlow low_src 0 0
rlow low_src low 200
vhigh high_src 0 {vdd}
rhigh high_src high 200

* inputs behind 120 ohm like the pad and zqi, moving between decisions
* the selected node steps +1, -1, +1 mV and the other one -20, +20, -20 mV
vzq_sel zq_sel_src 0 pwl(0 {vddq/2+1m} 1.49n {vddq/2+1m} 1.51n {vddq/2-1m} 3.49n {vddq/2-1m} 3.51n {vddq/2+1m})
vzq_off zq_off_src 0 pwl(0 {vddq/2-20m} 1.49n {vddq/2-20m} 1.51n {vddq/2+20m} 3.49n {vddq/2+20m} 3.51n {vddq/2-20m})
rzq_plain zq_sel_src zq_plain 120
rzqi_plain zq_off_src zqi_plain 120
rzq_swap zq_sel_src zq_swap 120
rzqi_swap zq_off_src zqi_swap 120
rzq_plain_i zq_off_src zq_plain_i 120
rzqi_plain_i zq_sel_src zqi_plain_i 120
rzq_swap_i zq_off_src zq_swap_i 120
rzqi_swap_i zq_sel_src zqi_swap_i 120

* comparators, each with a logic register input on out
xplain zq_plain zqi_plain low low clk out_plain vdd vddq 0 zq_cmp
xswap zq_swap zqi_swap low high clk out_swap vdd vddq 0 zq_cmp
xplain_i zq_plain_i zqi_plain_i high low clk out_plain_i vdd vddq 0 zq_cmp
xswap_i zq_swap_i zqi_swap_i high high clk out_swap_i vdd vddq 0 zq_cmp
xload_plain out_plain vdd 0 rtl_load
xload_swap out_swap vdd 0 rtl_load
xload_plain_i out_plain_i vdd 0 rtl_load
xload_swap_i out_swap_i vdd 0 rtl_load

.control
* a step cap above 5 ps moves the decision threshold at fast
tran 2p 6.4n 0 5p

* decisions, read just before the next rising edge
meas tran zq_plain_1_v find v(out_plain) at=2.3n
meas tran zq_plain_2_v find v(out_plain) at=4.3n
meas tran zq_plain_3_v find v(out_plain) at=6.3n
meas tran zq_swap_1_v find v(out_swap) at=2.3n
meas tran zq_swap_2_v find v(out_swap) at=4.3n
meas tran zq_swap_3_v find v(out_swap) at=6.3n
meas tran zq_plain_i_1_v find v(out_plain_i) at=2.3n
meas tran zq_plain_i_2_v find v(out_plain_i) at=4.3n
meas tran zq_plain_i_3_v find v(out_plain_i) at=6.3n
meas tran zq_swap_i_1_v find v(out_swap_i) at=2.3n
meas tran zq_swap_i_2_v find v(out_swap_i) at=4.3n
meas tran zq_swap_i_3_v find v(out_swap_i) at=6.3n
let half = 0.5*vecmax(v(vdd))
let decisions = 12
let wrong = 0
let wrong = wrong + (zq_plain_1_v lt half) + (zq_plain_2_v gt half) + (zq_plain_3_v lt half)
let wrong = wrong + (zq_swap_1_v lt half) + (zq_swap_2_v gt half) + (zq_swap_3_v lt half)
let wrong = wrong + (zq_plain_i_1_v lt half) + (zq_plain_i_2_v gt half) + (zq_plain_i_3_v lt half)
let wrong = wrong + (zq_swap_i_1_v lt half) + (zq_swap_i_2_v gt half) + (zq_swap_i_3_v lt half)
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong"

* clk to out, out falling after the second edge and rising after the third
meas tran clk_second when v(clk)=half rise=2
meas tran clk_third when v(clk)=half rise=3
meas tran fall_plain when v(out_plain)=half fall=1 from=2.4n
meas tran rise_plain when v(out_plain)=half rise=1 from=4.4n
meas tran fall_swap when v(out_swap)=half fall=1 from=2.4n
meas tran rise_swap when v(out_swap)=half rise=1 from=4.4n
meas tran fall_plain_i when v(out_plain_i)=half fall=1 from=2.4n
meas tran rise_plain_i when v(out_plain_i)=half rise=1 from=4.4n
meas tran fall_swap_i when v(out_swap_i)=half fall=1 from=2.4n
meas tran rise_swap_i when v(out_swap_i)=half rise=1 from=4.4n
let delays = vector(8)
let delays[0] = fall_plain - clk_second
let delays[1] = rise_plain - clk_third
let delays[2] = fall_swap - clk_second
let delays[3] = rise_swap - clk_third
let delays[4] = fall_plain_i - clk_second
let delays[5] = rise_plain_i - clk_third
let delays[6] = fall_swap_i - clk_second
let delays[7] = rise_swap_i - clk_third
let clk_to_out_ps = 1e12*vecmax(delays)
echo "clk_to_out_ps = $&clk_to_out_ps"
.endc

.end
