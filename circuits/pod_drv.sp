.subckt pod_drv din wr_en drv48 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vddq vss
xpre din wr_en drv48 pu_a pu_b pd_a pd_b vddq vss pod_predrv

* five legs at 48 ohm, two more at 34 ohm
xpu0 pu_a pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
xpu1 pu_a pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
xpu2 pu_a pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
xpu3 pu_a pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
xpu4 pu_a pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
xpu5 pu_b pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
xpu6 pu_b pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu

xpd0 pd_a pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_pd
xpd1 pd_a pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_pd
xpd2 pd_a pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_pd
xpd3 pd_a pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_pd
xpd4 pd_a pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_pd
xpd5 pd_b pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_pd
xpd6 pd_b pd0 pd1 pd2 pd3 pd4 pad vddq vss pod_leg_pd
.ends pod_drv
