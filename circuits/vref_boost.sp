.subckt vref_boost clk en top vddq vss params: dvt_nninp=0 dvt_nninn=0 dvt_npmirror=0 dvt_npload=0

* clock buffer
nnclk_b clk_b clk vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on zq_clk
npclk_b clk_b clk vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on zq_clk
nnclk_buf clk_buf clk_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives both pump halves
npclk_buf clk_buf clk_b vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives both pump halves
cclk_b clk_b vss {cwire*cscale}
cclk_buf clk_buf vss {cwire*cscale}

* sense and reference dividers
* The loop holds the pump node at 0.9/0.83 of vddq (1.084 vddq). The ripple
* filter and the 52 kohm ladder then put top 1.4 % lower, near 1.07 vddq.
rsense_hi pump sense {68k*rscale}
rsense_lo sense vss {332k*rscale}
rref_hi vddq ref {60k*rscale}
rref_lo ref vss {540k*rscale}
* 10 fF on each input, 0.6 ns with its divider, keeps clock noise out
csense_hold sense vss {10f*cscale}
cref_hold ref vss {10f*cscale}
csense sense vss {cwire*cscale}
cref ref vss {cwire*cscale}

* comparator bias, off while en is low
rbias vddq bias_top {150k*rscale}
nnbias_en bias_top en bias vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ switch only
nnbias bias bias vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one unit of bias current, about 3 uA
cbias_top bias_top vss {cwire*cscale}
cbias bias vss {cwire*cscale}

* comparator, need is high while the pump node is below target
nntail tail bias vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ two units of tail current
nninp out ref tail vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nninp} $ input pair
nninn mirror sense tail vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nninn} $ input pair
npmirror mirror mirror vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} delvtrand={dvt_npmirror} $ mirror load
npload out mirror vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} delvtrand={dvt_npload} $ mirror load
npgain need out vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ copy of the mirror load, so the second stage trips at balance
nngain need bias vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one unit of bias current
nnneed_b need_b need vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ squares the second stage
npneed_b need_b need vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ squares the second stage
ctail tail vss {cwire*cscale}
cout out vss {cwire*cscale}
cmirror mirror vss {cwire*cscale}
cneed need vss {cwire*cscale}
cneed_b need_b vss {cwire*cscale}

* two pump halves, one firing while clk is high and one while it is low
xhigh clk_b clk_buf need_b en en_b pump vddq vss vref_boost_half
xlow clk_buf clk_b need_b en en_b pump vddq vss vref_boost_half

* reservoir and ripple filter
* The comparator watches the pump node ahead of the filter, so the filter adds
* no delay to the loop.
creservoir pump vss {20p*cscale}
rfilter pump top {750*rscale}
cfilter top vss {10p*cscale}
cpump pump vss {cwire*cscale}
ctop top vss {cwire*cscale}

* top held at vddq while en is low
nnen en_b en vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on en
npen en_b en vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on en
nnrelease release en_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one switch gate
nprelease release en_b top top pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one switch gate
npprecharge top release vddq top pmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} $ holds top within 20 mV of vddq against the ladder at slow
cen_b en_b vss {cwire*cscale}
crelease release vss {cwire*cscale}
.ends

.subckt vref_boost_half sample sample_b need_b en en_b pump vddq vss

* decision latch, open while sample is high
nnsample take_b sample need_b vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light latch
npsample take_b sample_b need_b vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light latch
nntake take take_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light latch
nptake take take_b vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light latch
nnhold hold take vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light latch
nphold hold take vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light latch
nnkeep take_b sample_b hold vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light latch
npkeep take_b sample hold vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light latch
ctake take vss {cwire*cscale}
ctake_b take_b vss {cwire*cscale}
chold hold vss {cwire*cscale}

* pump gate, shut while en is low
nnallow allow en take vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ passes the decision
npallow allow en_b take vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ passes the decision
nnblock allow en_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ switch only
nnallow_b allow_b allow vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one pass gate
npallow_b allow_b allow vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one pass gate
callow allow vss {cwire*cscale}
callow_b allow_b vss {cwire*cscale}

* phase, the clock half cycle that the gate lets through
* The gate moves only while sample is high and the clock half passed here is
* low, so phase never carries a runt pulse.
nnpass gated allow sample_b vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ passes the clock half
nppass gated allow_b sample_b vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ passes the clock half
nnrest gated allow_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds phase low while the gate is shut
nnphase_b phase_b gated vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives two inverters
npphase_b phase_b gated vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives two inverters
nnphase phase phase_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives two inverters
npphase phase phase_b vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives two inverters
cgated gated vss {cwire*cscale}
cphase phase vss {cwire*cscale}
cphase_b phase_b vss {cwire*cscale}

* plate driver, one stage behind the switch drivers
nnlead lead phase vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ fan-out of four into the plate driver
nplead lead phase vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ fan-out of four into the plate driver
nnplate plate lead vss vss nmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} $ moves the flying capacitor in about 50 ps
npplate plate lead vddq vddq pmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} $ moves the flying capacitor in about 50 ps
cflying plate fly {80f*cscale}
clead lead vss {cwire*cscale}
cplate plate vss {cwire*cscale}

* switch drivers
* The refill driver runs from the flying node and the dump driver from the
* pump node, so each off switch sees its gate at the highest voltage on its
* channel, up to 0.45 V above vddq on the flying node at fast.
nnrefill_gate refill phase_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one switch gate
nprefill_gate refill phase_b fly fly pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one switch gate
nndump_gate dump phase vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one switch gate
npdump_gate dump phase pump pump pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one switch gate
crefill refill vss {cwire*cscale}
cdump dump vss {cwire*cscale}

* refill and dump switches, each body at the higher side of its channel
nprefill fly refill vddq fly pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ refills 80 fF in about 0.3 ns
npdump pump dump fly pump pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ empties 80 fF into the pump node in about 0.3 ns
cfly fly vss {cwire*cscale}
.ends
