.subckt rx_amp inp inn en outp outn vdd vss params: dvt_na_p=0 dvt_na_n=0 dvt_npa_p=0 dvt_npa_n=0 dvt_nbn_p=0 dvt_nbn_n=0 dvt_nbp_p=0 dvt_nbp_n=0 dvt_nc_p=0 dvt_nc_n=0

* enable
nen_p en_b en vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ switches the bias only
nen_n en_b en vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ as nen_p

* bias
* The reference current is (vdd - Vgs)/rref, so every drop across a load
* resistor scales with vdd and tracks rscale, which holds the output common
* mode inside 0.40 to 0.55 V at every corner.
nref_on ref_top en_b vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ about 20 mV, small beside the drop across rref
rref ref_top bias_n {36k*rscale}
nref bias_n bias_n vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ about 2.5 uA per fin, so the tails saturate near 0.1 V
nref_off bias_n en_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds every tail off while en is low
nbias_p bias_p bias_n vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ copies the reference into the p mirror
nref_p bias_p bias_p vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ same density as nref
nref_p_off bias_p en vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds the p tail off while en is low

* input stage, n path for vref from about 0.33 to 0.75 V
* The pair runs near 1 uA per fin and its loads drop only about 0.1 V, so the
* drains stay high enough for saturation with the gates at 0.75 V and vdd at
* 0.665 V.
na_tail src_na bias_n vss vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} $ 1.5 times the reference
na_p npath_n inp src_na vss nmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} delvtrand={dvt_na_p} $ weak inversion for the highest gm per volt of headroom
na_n npath_p inn src_na vss nmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} delvtrand={dvt_na_n} $ matches na_p
rnpath_p vdd npath_p {15.5k*rscale}
rnpath_n vdd npath_n {15.5k*rscale}

* input stage, p path for vref from 0.28 to about 0.40 V
npa_tail src_pa bias_p vdd vdd pmos_lvt l=20n nfin=16 asej={asd(16)} adej={asd(16)} psej={psd(16)} pdej={psd(16)} $ 4 times the reference, saturated with 0.13 V at vref 0.28 V and slow
npa_p ppath_n inp src_pa vdd pmos_lvt l=20n nfin=10 asej={asd(10)} adej={asd(10)} psej={psd(10)} pdej={psd(10)} delvtrand={dvt_npa_p} $ weak inversion keeps the tail in saturation at vref 0.28 V
npa_n ppath_p inn src_pa vdd pmos_lvt l=20n nfin=10 asej={asd(10)} adej={asd(10)} psej={psd(10)} pdej={psd(10)} delvtrand={dvt_npa_n} $ matches npa_p
rppath_p ppath_p vss {19k*rscale}
rppath_n ppath_n vss {19k*rscale}

* second stage, both paths summed
* The p path pair stops when vref is high, its loads pull ppath to vss and
* nbp_p and nbp_n turn off with their tail, so they add no offset there.
nbn_tail src_bn bias_n vss vss nmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} $ twice the reference
nbn_p mid_n npath_p src_bn vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} delvtrand={dvt_nbn_p} $ small enough to keep the npath pole near 9 GHz or more at slow
nbn_n mid_p npath_n src_bn vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} delvtrand={dvt_nbn_n} $ matches nbn_p
nbp_tail src_bp bias_n vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ half of nbn_tail, so mid moves 0.08 V at most when the p path turns on
nbp_p mid_n ppath_p src_bp vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} delvtrand={dvt_nbp_p} $ the p path already has a gain near 4
nbp_n mid_p ppath_n src_bp vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} delvtrand={dvt_nbp_n} $ matches nbp_p
rmid_p vdd mid_p {16.5k*rscale}
rmid_n vdd mid_n {16.5k*rscale}

* output stage
nc_tail src_c bias_n vss vss nmos_lvt l=20n nfin=20 asej={asd(20)} adej={asd(20)} psej={psd(20)} pdej={psd(20)} $ 5 times the reference for the slicer load
nc_p outn mid_p src_c vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} delvtrand={dvt_nc_p} $ about 4 uA per fin, a light load on mid, whose pole sets the bandwidth
nc_n outp mid_n src_c vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} delvtrand={dvt_nc_n} $ matches nc_p
routp vdd outp {9k*rscale}
routn vdd outn {9k*rscale}

* wire loads
cen_b en_b vss {cwire*cscale}
cref_top ref_top vss {cwire*cscale}
cbias_n bias_n vss {cwire*cscale}
cbias_p bias_p vss {cwire*cscale}
csrc_na src_na vss {cwire*cscale}
cnpath_p npath_p vss {cwire*cscale}
cnpath_n npath_n vss {cwire*cscale}
csrc_pa src_pa vss {cwire*cscale}
cppath_p ppath_p vss {cwire*cscale}
cppath_n ppath_n vss {cwire*cscale}
csrc_bn src_bn vss {cwire*cscale}
csrc_bp src_bp vss {cwire*cscale}
cmid_p mid_p vss {cwire*cscale}
cmid_n mid_n vss {cwire*cscale}
csrc_c src_c vss {cwire*cscale}
coutp outp vss {cwire*cscale}
coutn outn vss {cwire*cscale}
.ends rx_amp
