.subckt pod_predrv din wr_en drv48 pu_a pu_b pd_a pd_b vddq vss

* input and phase splitter
nmp_in din_b din vddq vddq pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ 5:4 balances rise and fall
nmn_in din_b din vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 5:4 balances rise and fall
nmp_t true din_b vddq vddq pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ 5:4 balances rise and fall
nmn_t true din_b vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 5:4 balances rise and fall
nmn_c din_b vddq comp vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ pass gate, delay of one inverter
nmp_c din_b vss comp vddq pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ pass gate, p side wider so that comp rises as fast as true
nmp_xtrue true comp vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns the two phases
nmn_xtrue true comp vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns the two phases
nmp_xcomp comp true vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns the two phases
nmn_xcomp comp true vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns the two phases
cdin_b din_b vss {cwire*cscale}
ctrue true vss {cwire*cscale}
ccomp comp vss {cwire*cscale}

* enables
nmp_en off_a wr_en vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static
nmn_en off_a wr_en vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static
nmp_d48 drv48_b drv48 vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static
nmn_d48 drv48_b drv48 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static
nmp_ob1 off_b wr_en vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static nand
nmp_ob2 off_b drv48_b vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static nand
nmn_ob2 off_b drv48_b off_bn vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static nand
nmn_ob1 off_bn wr_en vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static nand
coff_a off_a vss {cwire*cscale}
cdrv48_b drv48_b vss {cwire*cscale}
coff_b off_b vss {cwire*cscale}
coff_bn off_bn vss {cwire*cscale}

* output nors
* the data device sits at the supply end of each stacked pull-up, so an output turns its legs on
* a few ps after the opposite output has turned its legs off.
nmp_pu_a1 pu_a_s comp vddq vddq pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ data device of the stack, five leg inputs
nmp_pu_a2 pu_a off_a pu_a_s vddq pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ enable device of the stack, five leg inputs
nmn_pu_a1 pu_a comp vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ pull-down, turns off faster than the stack turns on
nmn_pu_a2 pu_a off_a vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ pull-down, turns off faster than the stack turns on
cpu_a_s pu_a_s vss {cwire*cscale}
cpu_a pu_a vss {cwire*cscale}
nmp_pd_a1 pd_a_s true vddq vddq pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ data device of the stack, five leg inputs
nmp_pd_a2 pd_a off_a pd_a_s vddq pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ enable device of the stack, five leg inputs
nmn_pd_a1 pd_a true vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ pull-down, turns off faster than the stack turns on
nmn_pd_a2 pd_a off_a vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ pull-down, turns off faster than the stack turns on
cpd_a_s pd_a_s vss {cwire*cscale}
cpd_a pd_a vss {cwire*cscale}
nmp_pu_b1 pu_b_s comp vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ data device of the stack, two leg inputs, matched to the a output
nmp_pu_b2 pu_b off_b pu_b_s vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ enable device of the stack, two leg inputs, matched to the a output
nmn_pu_b1 pu_b comp vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ pull-down, two leg inputs
nmn_pu_b2 pu_b off_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ pull-down, two leg inputs
cpu_b_s pu_b_s vss {cwire*cscale}
cpu_b pu_b vss {cwire*cscale}
nmp_pd_b1 pd_b_s true vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ data device of the stack, two leg inputs, matched to the a output
nmp_pd_b2 pd_b off_b pd_b_s vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ enable device of the stack, two leg inputs, matched to the a output
nmn_pd_b1 pd_b true vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ pull-down, two leg inputs
nmn_pd_b2 pd_b off_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ pull-down, two leg inputs
cpd_b_s pd_b_s vss {cwire*cscale}
cpd_b pd_b vss {cwire*cscale}
.ends pod_predrv
