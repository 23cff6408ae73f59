.subckt vref_dac top c0 c1 c2 c3 c4 c5 c6 vref vdd vss

* ladder
* Tap k sits at (72.4 + k)/200.48 of top, 0.361 to 0.995. A top of 0.68 V
* at slow then reaches 0.676 V, and 0.755 V at fast starts at 0.273 V and
* steps by 3.77 mV.
rbottom t0 vss {18.1k*rscale}
rtop t128 top {20*rscale}
ct0 t0 vss {cwire*cscale}
ct64 t64 vss {cwire*cscale}
ct128 t128 vss {cwire*cscale}

* tap tree
* nmos switches serve taps 0 to 47 (below 0.45 V), pmos switches taps 48 to 127
* (above 0.40 V), and transmission gates join the three top levels. The pmos
* bodies sit at top, the highest voltage in the tree.
xlow t0 t64 sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b sel5 sel5_b low top vss vref_dac_tree64
xhigh t64 t128 sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b sel5 sel5_b high top vss vref_dac_pmos64
xmux low high sel6 sel6_b vref top vss vref_dac_mux

* output decoupling
* It holds VrefDQ against the charge that rx_amp's input pair couples in with
* the data, and with the tree's output resistance of up to about 70 kohm it
* settles a full-range step to half a step in about 20 ns at slow.
cdecouple vref vss {40f*cscale} $ deviation under data near 1 mV, settling within 16 ns at slow

* code level shifters
xshift0 c0 sel0 sel0_b top vdd vss vref_dac_shift
xshift1 c1 sel1 sel1_b top vdd vss vref_dac_shift
xshift2 c2 sel2 sel2_b top vdd vss vref_dac_shift
xshift3 c3 sel3 sel3_b top vdd vss vref_dac_shift
xshift4 c4 sel4 sel4_b top vdd vss vref_dac_shift
xshift5 c5 sel5 sel5_b top vdd vss vref_dac_shift
xshift6 c6 sel6 sel6_b top vdd vss vref_dac_shift
.ends

.subckt vref_dac_shift in sel sel_b top vdd vss

* input buffer
* A fast edge at a gate driver's input kicks its output past top through the
* driver's gate-drain capacitance, by 17 mV at fast with a 20 ps code edge,
* which breaks the 0.77 V rating. Both drivers therefore take their inputs
* from inverters slowed by 5 fF each.
nninv in_b in vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on the code input
npinv in_b in vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ light load on the code input
nnbuf in_bb in_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one gate driver
npbuf in_bb in_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one gate driver
cin_b in_b vss {cwire*cscale}
cin_bb in_bb vss {cwire*cscale}
cslow_b in_b vss {5f*cscale}
cslow_bb in_bb vss {5f*cscale}

* gate drivers
* They run from top, so that an off pmos switch has its gate at or above its
* channel. Top sits only about 3 % above vdd, so plain inverters serve as level
* shifters, and they draw no crowbar charge from top at a code change as a
* latching shifter would.
nnsel sel in_b vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ holds up to 64 two-fin switch gates against the tree's kicks
npsel sel in_b top top pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ holds up to 64 two-fin switch gates against the tree's kicks
nnsel_b sel_b in_bb vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ holds up to 64 two-fin switch gates against the tree's kicks
npsel_b sel_b in_bb top top pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ holds up to 64 two-fin switch gates against the tree's kicks
csel sel vss {cwire*cscale}
csel_b sel_b vss {cwire*cscale}

* The switches' channels kick each select line by up to 10 mV past its rail
* when the tree's nodes move, and the rating leaves about 15 mV above top at
* fast, so each line carries 4 fF more.
chold sel vss {4f*cscale}
chold_b sel_b vss {4f*cscale}
.ends

.subckt vref_dac_mux in0 in1 sel sel_b out top vss
nnlow in0 sel_b out vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ two fins halve the output resistance that the decoupling capacitor sees
nplow in0 sel out top pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ two fins halve the output resistance that the decoupling capacitor sees
nnhigh in1 sel out vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ two fins halve the output resistance that the decoupling capacitor sees
nphigh in1 sel_b out top pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ two fins halve the output resistance that the decoupling capacitor sees
cout out vss {cwire*cscale}
.ends

.subckt vref_dac_nmux in0 in1 sel sel_b out top vss
nnlow in0 sel_b out vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ two fins halve the output resistance that the decoupling capacitor sees
nnhigh in1 sel out vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ two fins halve the output resistance that the decoupling capacitor sees
cout out vss {cwire*cscale}
.ends

.subckt vref_dac_pmux in0 in1 sel sel_b out top vss
nplow in0 sel out top pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ two fins halve the output resistance that the decoupling capacitor sees
nphigh in1 sel_b out top pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ two fins halve the output resistance that the decoupling capacitor sees
cout out vss {cwire*cscale}
.ends

.subckt vref_dac_nmos2 lo hi sel0 sel0_b out top vss
rlow lo mid {250*rscale}
rhigh mid hi {250*rscale}
cmid mid vss {cwire*cscale}
xmux lo mid sel0 sel0_b out top vss vref_dac_nmux
.ends

.subckt vref_dac_nmos4 lo hi sel0 sel0_b sel1 sel1_b out top vss
xlow lo mid sel0 sel0_b low top vss vref_dac_nmos2
xhigh mid hi sel0 sel0_b high top vss vref_dac_nmos2
cmid mid vss {cwire*cscale}
xmux low high sel1 sel1_b out top vss vref_dac_nmux
.ends

.subckt vref_dac_nmos8 lo hi sel0 sel0_b sel1 sel1_b sel2 sel2_b out top vss
xlow lo mid sel0 sel0_b sel1 sel1_b low top vss vref_dac_nmos4
xhigh mid hi sel0 sel0_b sel1 sel1_b high top vss vref_dac_nmos4
cmid mid vss {cwire*cscale}
xmux low high sel2 sel2_b out top vss vref_dac_nmux
.ends

.subckt vref_dac_nmos16 lo hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b out top vss
xlow lo mid sel0 sel0_b sel1 sel1_b sel2 sel2_b low top vss vref_dac_nmos8
xhigh mid hi sel0 sel0_b sel1 sel1_b sel2 sel2_b high top vss vref_dac_nmos8
cmid mid vss {cwire*cscale}
xmux low high sel3 sel3_b out top vss vref_dac_nmux
.ends

.subckt vref_dac_nmos32 lo hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b out top vss
xlow lo mid sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b low top vss vref_dac_nmos16
xhigh mid hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b high top vss vref_dac_nmos16
cmid mid vss {cwire*cscale}
xmux low high sel4 sel4_b out top vss vref_dac_nmux
.ends

.subckt vref_dac_pmos2 lo hi sel0 sel0_b out top vss
rlow lo mid {250*rscale}
rhigh mid hi {250*rscale}
cmid mid vss {cwire*cscale}
xmux lo mid sel0 sel0_b out top vss vref_dac_pmux
.ends

.subckt vref_dac_pmos4 lo hi sel0 sel0_b sel1 sel1_b out top vss
xlow lo mid sel0 sel0_b low top vss vref_dac_pmos2
xhigh mid hi sel0 sel0_b high top vss vref_dac_pmos2
cmid mid vss {cwire*cscale}
xmux low high sel1 sel1_b out top vss vref_dac_pmux
.ends

.subckt vref_dac_pmos8 lo hi sel0 sel0_b sel1 sel1_b sel2 sel2_b out top vss
xlow lo mid sel0 sel0_b sel1 sel1_b low top vss vref_dac_pmos4
xhigh mid hi sel0 sel0_b sel1 sel1_b high top vss vref_dac_pmos4
cmid mid vss {cwire*cscale}
xmux low high sel2 sel2_b out top vss vref_dac_pmux
.ends

.subckt vref_dac_pmos16 lo hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b out top vss
xlow lo mid sel0 sel0_b sel1 sel1_b sel2 sel2_b low top vss vref_dac_pmos8
xhigh mid hi sel0 sel0_b sel1 sel1_b sel2 sel2_b high top vss vref_dac_pmos8
cmid mid vss {cwire*cscale}
xmux low high sel3 sel3_b out top vss vref_dac_pmux
.ends

.subckt vref_dac_pmos32 lo hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b out top vss
xlow lo mid sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b low top vss vref_dac_pmos16
xhigh mid hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b high top vss vref_dac_pmos16
cmid mid vss {cwire*cscale}
xmux low high sel4 sel4_b out top vss vref_dac_pmux
.ends

.subckt vref_dac_pmos64 lo hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b sel5 sel5_b out top vss
xlow lo mid sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b low top vss vref_dac_pmos32
xhigh mid hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b high top vss vref_dac_pmos32
cmid mid vss {cwire*cscale}
xmux low high sel5 sel5_b out top vss vref_dac_pmux
.ends

.subckt vref_dac_tree32 lo hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b out top vss
xlow lo mid sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b low top vss vref_dac_nmos16
xhigh mid hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b high top vss vref_dac_pmos16
cmid mid vss {cwire*cscale}
xmux low high sel4 sel4_b out top vss vref_dac_mux
.ends

.subckt vref_dac_tree64 lo hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b sel5 sel5_b out top vss
xlow lo mid sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b low top vss vref_dac_nmos32
xhigh mid hi sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b sel4 sel4_b high top vss vref_dac_tree32
cmid mid vss {cwire*cscale}
xmux low high sel5 sel5_b out top vss vref_dac_mux
.ends
