.subckt dqs_rx inp inn en out vdd vss params: dvt_na_p=0 dvt_na_n=0 dvt_nconv_p=0 dvt_nconv_n=0 dvt_nload_d=0 dvt_nload_m=0

* enable
nen_p en_b en vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ switches the bias only
nen_n en_b en vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ as nen_p

* bias
nref_on ref_top en_b vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ about 20 mV, small beside the drop across rref
rref ref_top bias_n {36k*rscale}
nref bias_n bias_n vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ about 2.5 uA per fin, so the tails saturate near 0.1 V
nref_off bias_n en_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds every tail off while en is low

* input stage, the n path of rx_amp
* Every device and resistor of this path equals its rx_amp twin, so the two
* delays track over process, voltage and temperature.
na_tail src_na bias_n vss vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} $ 1.5 times the reference
na_p npath_n inp src_na vss nmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} delvtrand={dvt_na_p} $ weak inversion for the highest gm per volt of headroom
na_n npath_p inn src_na vss nmos_lvt l=20n nfin=8 asej={asd(8)} adej={asd(8)} psej={psd(8)} pdej={psd(8)} delvtrand={dvt_na_n} $ matches na_p
rnpath_p vdd npath_p {15.5k*rscale}
rnpath_n vdd npath_n {15.5k*rscale}

* converter to cmos
* The balanced level of conv sits below the inverter threshold, which acts as
* an input offset of about -8 mV at slow. It cancels the slower rise of conv
* through the mirror and keeps the duty cycle within 1 % of 50 %, so the
* mirror and inverter ratios must be changed together.
nconv_tail src_conv bias_n vss vss nmos_lvt l=20n nfin=20 asej={asd(20)} adej={asd(20)} psej={psd(20)} pdej={psd(20)} $ 5 times the reference, as the rx_amp output stage
nconv_p conv npath_p src_conv vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} delvtrand={dvt_nconv_p} $ as the rx_amp output pair, a light load on npath
nconv_n mirror npath_n src_conv vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} delvtrand={dvt_nconv_n} $ matches nconv_p
nload_d mirror mirror vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} delvtrand={dvt_nload_d} $ sets the balanced level of conv, see above
nload_m conv mirror vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} delvtrand={dvt_nload_m} $ matches nload_d
npark conv en vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ holds out low while en is low
nout_p out conv vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 4 to 3 against nout_n, part of the duty-cycle balance
nout_n out conv vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ drives the 9-fin first stage of dqs_dly

* wire loads
cen_b en_b vss {cwire*cscale}
cref_top ref_top vss {cwire*cscale}
cbias_n bias_n vss {cwire*cscale}
csrc_na src_na vss {cwire*cscale}
cnpath_p npath_p vss {cwire*cscale}
cnpath_n npath_n vss {cwire*cscale}
csrc_conv src_conv vss {cwire*cscale}
cconv conv vss {cwire*cscale}
cmirror mirror vss {cwire*cscale}
cout out vss {cwire*cscale}
.ends dqs_rx
