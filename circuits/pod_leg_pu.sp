.subckt pod_leg_pu on c0 c1 c2 c3 c4 pad vddq vss

* series resistor
* The resistor is held to 45 ohm, because the pmos fingers spread more over corners and a larger
* share would put the steps near 240 ohm at the fast corner over 5 %.
rseries inner pad {45*rscale}
cpad pad vss {cwire*cscale}
cinner inner vss {cwire*cscale}

* base and trim fingers
nleg_base inner gate_base vddq vddq pmos_lvt l=20n nfin=33 asej={asd(33)} adej={asd(33)} psej={psd(33)} pdej={psd(33)} $ code 0 stays above 264 ohm at fast
nleg0 inner gate0 vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ unit of 2 fins, step across 240 ohm under 5 % at fast
nleg1 inner gate1 vddq vddq pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 2 units
nleg2 inner gate2 vddq vddq pmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} $ 4 units
nleg3 inner gate3 vddq vddq pmos_lvt l=20n nfin=16 asej={asd(16)} adej={asd(16)} psej={psd(16)} pdej={psd(16)} $ 8 units
nleg4 inner gate4 vddq vddq pmos_lvt l=20n nfin=32 asej={asd(32)} adej={asd(32)} psej={psd(32)} pdej={psd(32)} $ 16 units, code 31 under 216 ohm at slow

* input buffer
nin_n on_b on vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, light load on the predriver
nin_p on_b on vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, light load on the predriver
nbuf_n on_buf on_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ fanout 2 from the input inverter
nbuf_p on_buf on_b vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ fanout 2 from the input inverter
con_b on_b vss {cwire*cscale}
con_buf on_buf vss {cwire*cscale}

* finger gates
* The base gate keeps a stacked enable device, held on, so that it turns its finger on as slowly as the trim gates do.
ndrive_base_p gate_base on_buf vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, sets the 20 ps pad edge
ndrive_base_n gate_base on_buf stack_base vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, turns the finger on a little slower than off
nenable_base stack_base vddq vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ as the drive device above
cgate_base gate_base vss {cwire*cscale}
cstack_base stack_base vss {cwire*cscale}

ndrive0_p gate0 on_buf vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, sets the 20 ps pad edge
ndrive0_n gate0 on_buf stack0 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, turns the finger on a little slower than off
nenable0 stack0 c0 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ as the drive device above
nhold0 gate0 c0 vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds an unused finger off
cgate0 gate0 vss {cwire*cscale}
cstack0 stack0 vss {cwire*cscale}

ndrive1_p gate1 on_buf vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, sets the 20 ps pad edge
ndrive1_n gate1 on_buf stack1 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, turns the finger on a little slower than off
nenable1 stack1 c1 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ as the drive device above
nhold1 gate1 c1 vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds an unused finger off
cgate1 gate1 vss {cwire*cscale}
cstack1 stack1 vss {cwire*cscale}

ndrive2_p gate2 on_buf vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, sets the 20 ps pad edge
ndrive2_n gate2 on_buf stack2 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, turns the finger on a little slower than off
nenable2 stack2 c2 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ as the drive device above
nhold2 gate2 c2 vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds an unused finger off
cgate2 gate2 vss {cwire*cscale}
cstack2 stack2 vss {cwire*cscale}

ndrive3_p gate3 on_buf vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, sets the 20 ps pad edge
ndrive3_n gate3 on_buf stack3 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, turns the finger on a little slower than off
nenable3 stack3 c3 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ as the drive device above
nhold3 gate3 c3 vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds an unused finger off
cgate3 gate3 vss {cwire*cscale}
cstack3 stack3 vss {cwire*cscale}

ndrive4_p gate4 on_buf vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, sets the 20 ps pad edge
ndrive4_n gate4 on_buf stack4 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ minimum, turns the finger on a little slower than off
nenable4 stack4 c4 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ as the drive device above
nhold4 gate4 c4 vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds an unused finger off
cgate4 gate4 vss {cwire*cscale}
cstack4 stack4 vss {cwire*cscale}

.ends pod_leg_pu
