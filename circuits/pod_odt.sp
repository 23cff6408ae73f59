.subckt pod_odt en odt120 pu0 pu1 pu2 pu3 pu4 pad vddq vss
xpre vddq en odt120 on_a on_b off_a off_b vddq vss pod_predrv

xleg0 on_a pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
xleg1 on_a pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
xleg2 on_b pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
xleg3 on_b pu0 pu1 pu2 pu3 pu4 pad vddq vss pod_leg_pu
.ends pod_odt
