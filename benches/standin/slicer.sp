.subckt slicer inp inn clk q qb vdd vss
bdecide x vss v = v(inp) > v(inn) ? vdd : 0
ain [x clk] [dx dclk] sa_adc
aff dx dclk null null dq dqb sa_dff
aout [dq dqb] [q qb] sa_dac
.ends slicer
