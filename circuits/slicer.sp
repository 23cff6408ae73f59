.subckt slicer inp inn clk q qb vdd vss params: dvt_nin_p=0 dvt_nin_n=0 dvt_nxn_p=0 dvt_nxn_n=0 dvt_nxp_p=0 dvt_nxp_n=0

* strongarm core
ntail tail clk vss vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} $ sets the integration current for both halves of the input pair
nin_p dp inp tail vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} delvtrand={dvt_nin_p} $ gm against the latch pairs keeps their offset share small
nin_n dn inn tail vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} delvtrand={dvt_nin_n} $ matches nin_p
nxn_p op on dp vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nxn_p} $ regeneration, half the input pair so the inputs dominate
nxn_n on op dn vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nxn_n} $ matches nxn_p
nxp_p op on vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nxp_p} $ restores the winning side to vdd
nxp_n on op vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} delvtrand={dvt_nxp_n} $ matches nxp_p

* reset while clk is low
npre_op op clk vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ recharges op within half a cycle
npre_on on clk vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ matches npre_op
npre_dp dp clk vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ clears the memory on dp, smallest size
npre_dn dn clk vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ matches npre_dp

* output buffers
nbp_op set op vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ small and state independent load on op
nbn_op set op vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ matches nbp_op
nbp_on reset on vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ mirror of nbp_op
nbn_on reset on vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ mirror of nbn_op

* set-reset latch
nsp_set qs set vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair, two fins to keep qb rising in time
nsp_q qb q qs vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ matches nsp_set
nsn_set qb set vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ pulls qb low first, then q rises
nsn_q qb q vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds only
nrp_reset qr reset vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ mirror of nsp_set
nrp_qb q qb qr vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ mirror of nsp_q
nrn_reset q reset vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ mirror of nsn_set
nrn_qb q qb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ mirror of nsn_q

* wire loads
ctail tail vss {cwire*cscale}
cdp dp vss {cwire*cscale}
cdn dn vss {cwire*cscale}
cop op vss {cwire*cscale}
con on vss {cwire*cscale}
cset set vss {cwire*cscale}
creset reset vss {cwire*cscale}
cqs qs vss {cwire*cscale}
cqr qr vss {cwire*cscale}
cq q vss {cwire*cscale}
cqb qb vss {cwire*cscale}
.ends slicer
