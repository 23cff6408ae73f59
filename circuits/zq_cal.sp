.subckt zq_cal en clk sel swap out pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 zq vdd vddq vss params: dvt_a=0 dvt_b=0

* pull-up replica against the external resistor
xpu_zq en pu0 pu1 pu2 pu3 pu4 zq vddq vss pod_leg_pu

* pull-down replica against a second pull-up replica
xpu_zqi en pu0 pu1 pu2 pu3 pu4 zqi vddq vss pod_leg_pu
xpd_zqi en pd0 pd1 pd2 pd3 pd4 zqi vddq vss pod_leg_pd

xcmp zq zqi sel swap clk out vdd vddq vss zq_cmp dvt_a={dvt_a} dvt_b={dvt_b}
.ends zq_cal
