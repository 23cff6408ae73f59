.subckt vref_boost clk en top vddq vss
btop top vss v = 0.75
.ends vref_boost
