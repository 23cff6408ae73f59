.subckt vref_boost clk en top vddq vss

* clock buffer
nnclk_b clk_b clk vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on zq_clk
npclk_b clk_b clk vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on zq_clk
nnclk_buf clk_buf clk_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives both pump halves
npclk_buf clk_buf clk_b vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives both pump halves
cclk_b clk_b vss {cwire*cscale}
cclk_buf clk_buf vss {cwire*cscale}

* enable
nnen en_b en vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ holds the pass gates against the clock's kick
npen en_b en vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ holds the pass gates against the clock's kick
cen_b en_b vss {cwire*cscale}

* two halves in antiphase, one dumping in each clock phase
xhigh clk_buf en en_b pump vddq vss vref_boost_half
xlow clk_b en en_b pump vddq vss vref_boost_half

* reservoir and ripple filter
creservoir pump vss {20p*cscale} $ ripple at the selected tap near 0.2 mV at fast
rfilter pump top {30*rscale} $ drops only 0.4 mV of the ladder current at slow
cfilter top vss {10p*cscale} $ absorbs the gate charge of a code change
cpump pump vss {cwire*cscale}
ctop top vss {cwire*cscale}

* top held at vddq while en is low
* The clock kicks en_b by about 20 mV through the pass gates, and top less
* en_b would then exceed the rating at fast, so the release driver takes its
* own quiet copy of en_b.
nnquiet quiet_b en vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on en
npquiet quiet_b en vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on en
cquiet_b quiet_b vss {cwire*cscale}
nnrelease release quiet_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one switch gate
nprelease release quiet_b top top pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one switch gate
npprecharge top release vddq top pmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} $ holds top within 20 mV of vddq against the ladder at slow
crelease release vss {cwire*cscale}
.ends

.subckt vref_boost_half phase_in en en_b pump vddq vss

* clock phase, held low while en is low
nnpass gated en phase_in vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ passes the clock phase
nppass gated en_b phase_in vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ passes the clock phase
nnrest gated en_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds the phase low while en is low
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
clead lead vss {cwire*cscale}
cplate plate vss {cwire*cscale}

* flying node
* The plate swings the full vddq, and the divider capacitor, with the
* switches' own 0.7 pF, lets the flying node follow by only 3.5 % of it. No
* node of the pump can therefore rise more than 3.5 % above vddq, however the
* switches are timed.
cflying plate fly {130f*cscale} $ sets the lift, 3.5 % of vddq
cdivide fly vss {2.9p*cscale} $ large enough that each half delivers the ladder current with 6 mV of droop at slow

* switch drivers
* The refill driver runs from the flying node and the dump driver from the
* pump node, so each off switch sees its gate at the highest voltage on its
* channel.
nnrefill_gate refill phase_b vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ a larger driver kicks the switch gate further past the flying node
nprefill_gate refill phase_b fly fly pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ a larger driver kicks the switch gate further past the flying node
nndump_gate dump phase vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ a larger driver kicks the switch gate further past the pump node
npdump_gate dump phase pump pump pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ a larger driver kicks the switch gate further past the pump node
crefill refill vss {cwire*cscale}
cdump dump vss {cwire*cscale}

* refill and dump switches, each body at the higher side of its channel
nprefill fly refill vddq fly pmos_lvt l=20n nfin=128 asej={asd(128)} adej={asd(128)} psej={psd(128)} pdej={psd(128)} $ refills the flying node within the half cycle
npdump pump dump fly pump pmos_lvt l=20n nfin=128 asej={asd(128)} adej={asd(128)} psej={psd(128)} pdej={psd(128)} $ empties the flying node within the half cycle
.ends
