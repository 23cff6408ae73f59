.subckt pod_predrv din wr_en drv48 pu_a pu_b pd_a pd_b vddq vss
bpu_a xpu_a vss v = (v(wr_en) > vddq/2 && v(din) > vddq/2) ? vddq : 0
bpu_b xpu_b vss v = (v(wr_en) > vddq/2 && v(din) > vddq/2 && v(drv48) < vddq/2) ? vddq : 0
bpd_a xpd_a vss v = (v(wr_en) > vddq/2 && v(din) < vddq/2) ? vddq : 0
bpd_b xpd_b vss v = (v(wr_en) > vddq/2 && v(din) < vddq/2 && v(drv48) < vddq/2) ? vddq : 0
rpu_a xpu_a pu_a 1k
rpu_b xpu_b pu_b 1k
rpd_a xpd_a pd_a 1k
rpd_b xpd_b pd_b 1k
cpu_a pu_a vss 8f
cpu_b pu_b vss 8f
cpd_a pd_a vss 8f
cpd_b pd_b vss 8f
.ends pod_predrv
