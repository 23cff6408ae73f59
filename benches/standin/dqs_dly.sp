.subckt dqs_dly in c0 c1 c2 c3 c4 c5 c6 out outb vdd vss
bcode code vss v = (v(c0) > vdd/2) + 2 * (v(c1) > vdd/2) + 4 * (v(c2) > vdd/2) + 8 * (v(c3) > vdd/2)
+ + 16 * (v(c4) > vdd/2) + 32 * (v(c5) > vdd/2) + 64 * (v(c6) > vdd/2)
bbuf xin vss v = v(in)
rin xin line 50
tline line vss late vss z0=50 td=40p
rlate late vss 50
bout xout vss v = v(late) > vdd/4 ? vdd : 0
boutb xoutb vss v = v(late) > vdd/4 ? 0 : vdd
rout xout out 1k
routb xoutb outb 1k
cout out vss 10f
coutb outb vss 10f
.ends dqs_dly
