.subckt rx_amp inp inn en outp outn vdd vss
bp xp vss v = 0.47 + 0.2 * tanh(12.5 * (v(inp) - v(inn)))
bn xn vss v = 0.47 - 0.2 * tanh(12.5 * (v(inp) - v(inn)))
rp xp outp 1k
rn xn outn 1k
cp outp vss 32f
cn outn vss 32f
.ends rx_amp
