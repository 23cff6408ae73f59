.subckt dqs_rx inp inn en out vdd vss
bout x vss v = vdd / 2 * (1 + tanh(50 * (v(inp) - v(inn))))
rout x out 1k
cout out vss 20f
.ends dqs_rx
