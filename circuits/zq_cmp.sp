.subckt zq_cmp zq zqi sel swap clk out vdd vddq vss params: dvt_a=0 dvt_b=0 dvt_nxn_a=0 dvt_nxn_b=0 dvt_nxp_a=0 dvt_nxp_b=0

* vddq/2 reference
rtop vddq ref {5k*rscale}
rbot ref vss {5k*rscale}

* control inverters
nsel_p sel_b sel vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static select, smallest size
nsel_n sel_b sel vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static select, smallest size
nswap_p swap_b swap vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static swap, smallest size
nswap_n swap_b swap vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static swap, smallest size

* clock buffer
nck1_p clk_b clk vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeps the clk pin load at one gate pair
nck1_n clk_b clk vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeps the clk pin load at one gate pair
nck2_p clk_in clk_b vdd vdd pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ drives the tail and four reset gates
nck2_n clk_in clk_b vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ drives the tail and four reset gates

* input select
nmux_zq_n sig sel_b zq vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ with the hold capacitor, a 20 mV step settles to 0.3 mV in 1.2 ns at slow
nmux_zq_p sig sel zq vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as its n half
nmux_zqi_n sig sel zqi vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the zq switch
nmux_zqi_p sig sel_b zqi vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the zq switch

* input swap
nsw_sa_n inp swap_b sig vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the select switches
nsw_sa_p inp swap sig vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the select switches
nsw_ra_n inp swap ref vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the select switches
nsw_ra_p inp swap_b ref vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the select switches
nsw_rb_n inn swap_b ref vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the select switches
nsw_rb_p inn swap ref vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the select switches
nsw_sb_n inn swap sig vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the select switches
nsw_sb_p inn swap_b sig vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ same as the select switches

* hold capacitors
* The pair kicks back on 20 fF at either input, so the unequal impedances behind the switches
* do not turn the kick into an offset that the swap cannot cancel.
chold_p inp vss {20f*cscale}
chold_n inn vss {20f*cscale}

* strongarm core
ntail tail clk_in vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ as wide as one side of the pair
na da inp tail vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} delvtrand={dvt_a} $ gm at a mid-rail gate in the slow corner
nb db inn tail vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} delvtrand={dvt_b} $ matches na
nxn_a ra rb da vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nxn_a} $ regeneration, half the pair
nxn_b rb ra db vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nxn_b} $ matches nxn_a
nxp_a ra rb vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nxp_a} $ holds the high side at vdd
nxp_b rb ra vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nxp_b} $ matches nxp_a

* reset while clk is low
npre_ra ra clk_in vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ a whole nanosecond to recharge
npre_rb rb clk_in vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ matches npre_ra
npre_da da clk_in vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ clears the memory on da
npre_db db clk_in vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ matches npre_da

* core output buffers
nbuf_a_p ra_b ra vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ equal core loads whatever the latch holds
nbuf_a_n ra_b ra vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ equal core loads whatever the latch holds
nbuf_b_p rb_b rb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ matches nbuf_a_p
nbuf_b_n rb_b rb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ matches nbuf_a_n

* output unswap
nun_sa_n set swap_b ra_b vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one latch gate pair only
nun_sa_p set swap ra_b vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one latch gate pair only
nun_sb_n set swap rb_b vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one latch gate pair only
nun_sb_p set swap_b rb_b vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one latch gate pair only
nun_rb_n reset swap_b rb_b vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one latch gate pair only
nun_rb_p reset swap rb_b vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one latch gate pair only
nun_ra_n reset swap ra_b vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one latch gate pair only
nun_ra_p reset swap_b ra_b vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one latch gate pair only

* set-reset latch
nsn_s qb set vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ 500 MHz decisions need no drive
nsn_q qb q vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds only
nsp_s sq set vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair, twice the pull-down
nsp_q qb q sq vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair, twice the pull-down
nrn_r q reset vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ mirror of nsn_s
nrn_qb q qb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ mirror of nsn_q
nrp_r rq reset vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ mirror of nsp_s
nrp_qb q qb rq vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ mirror of nsp_q

* output buffer
nout_p out qb vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives the logic input and its wire
nout_n out qb vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives the logic input and its wire

* wire loads
cref ref vss {cwire*cscale}
csel_b sel_b vss {cwire*cscale}
cswap_b swap_b vss {cwire*cscale}
cclk_b clk_b vss {cwire*cscale}
cclk_in clk_in vss {cwire*cscale}
csig sig vss {cwire*cscale}
cinp inp vss {cwire*cscale}
cinn inn vss {cwire*cscale}
ctail tail vss {cwire*cscale}
cda da vss {cwire*cscale}
cdb db vss {cwire*cscale}
cra ra vss {cwire*cscale}
crb rb vss {cwire*cscale}
cra_b ra_b vss {cwire*cscale}
crb_b rb_b vss {cwire*cscale}
cset set vss {cwire*cscale}
creset reset vss {cwire*cscale}
csq sq vss {cwire*cscale}
crq rq vss {cwire*cscale}
cq q vss {cwire*cscale}
cqb qb vss {cwire*cscale}
cout out vss {cwire*cscale}
.ends zq_cmp
