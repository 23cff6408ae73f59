.subckt pod_leg_pd on c0 c1 c2 c3 c4 pad vddq vss
.model sa_leg sw(vt={vddq/2} vh=0.01 ron=1 roff=1e9)
sleg mid vss on vss sa_leg
rleg pad mid 239
cpad pad vss 10f
.ends pod_leg_pd
