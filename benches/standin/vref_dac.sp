.subckt vref_dac top c0 c1 c2 c3 c4 c5 c6 vref vdd vss
bcode code vss v = (v(c0) > vdd/2) + 2 * (v(c1) > vdd/2) + 4 * (v(c2) > vdd/2) + 8 * (v(c3) > vdd/2)
+ + 16 * (v(c4) > vdd/2) + 32 * (v(c5) > vdd/2) + 64 * (v(c6) > vdd/2)
bvref vref vss v = v(top) * (0.35 + 0.6 * v(code) / 127)
.ends vref_dac
