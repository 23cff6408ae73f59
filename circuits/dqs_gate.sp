.subckt dqs_gate_flop d ck ckb r q vdd vss

* master, open while ck is low
nmi_pd mi_p d vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
nmi_pc m ck mi_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
nmi_nc m ckb mi_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
nmi_nd mi_n d vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
nmf_pr mf r vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nor with r, smallest size
nmf_pm mb m mf vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nor with r, smallest size
nmf_nm mb m vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nor with r, smallest size
nmf_nr mb r vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nor with r, smallest size
nmk_pd mk_p mb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nmk_pc m ckb mk_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nmk_nc m ck mk_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nmk_nd mk_n mb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size

* slave, open while ck is high
nsi_pd si_p mb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ transfer stage, smallest size
nsi_pc s ckb si_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ transfer stage, smallest size
nsi_nc s ck si_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ transfer stage, smallest size
nsi_nd si_n mb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ transfer stage, smallest size
nsf_pr sf r vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nor with r, series pair at two fins
nsf_ps q s sf vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nor with r, series pair at two fins
nsf_ns q s vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nor with r, smallest size
nsf_nr q r vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nor with r, smallest size
nsk_pd sk_p q vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nsk_pc s ck sk_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nsk_nc s ckb sk_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nsk_nd sk_n q vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size

* wire loads
cmi_p mi_p vss {cwire*cscale}
cmi_n mi_n vss {cwire*cscale}
cm m vss {cwire*cscale}
cmb mb vss {cwire*cscale}
cmf mf vss {cwire*cscale}
cmk_p mk_p vss {cwire*cscale}
cmk_n mk_n vss {cwire*cscale}
csi_p si_p vss {cwire*cscale}
csi_n si_n vss {cwire*cscale}
cs s vss {cwire*cscale}
csf sf vss {cwire*cscale}
cq q vss {cwire*cscale}
csk_p sk_p vss {cwire*cscale}
csk_n sk_n vss {cwire*cscale}
.ends dqs_gate_flop

.subckt dqs_gate_latch_reset d en en_b r q vdd vss

* input, open while en is high
ni_pd i_p d vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
ni_pe m en_b i_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
ni_ne m en i_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
ni_nd i_n d vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size

* output, nor with r
nq_pr qf r vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair at two fins, drives two gates and the keeper
nq_pm q m qf vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair at two fins, drives two gates and the keeper
nq_nm q m vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives two gates and the keeper
nq_nr q r vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ clears q, smallest size

* keeper, closed while en is low
nk_pq k_p q vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nk_pe m en k_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nk_ne m en_b k_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nk_nq k_n q vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size

* wire loads
ci_p i_p vss {cwire*cscale}
ci_n i_n vss {cwire*cscale}
cm m vss {cwire*cscale}
cqf qf vss {cwire*cscale}
cq q vss {cwire*cscale}
ck_p k_p vss {cwire*cscale}
ck_n k_n vss {cwire*cscale}
.ends dqs_gate_latch_reset

.subckt dqs_gate_latch_set d en en_b r_b q vdd vss

* input, open while en is high
ni_pd i_p d vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
ni_pe m en_b i_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
ni_ne m en i_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
ni_nd i_n d vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size

* output, nand with r_b
nq_pm q m vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one gate and the keeper
nq_pr q r_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ sets q, smallest size
nq_nm q m qf vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair at two fins
nq_nr qf r_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair at two fins

* keeper, closed while en is low
nk_pq k_p q vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nk_pe m en k_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nk_ne m en_b k_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nk_nq k_n q vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size

* wire loads
ci_p i_p vss {cwire*cscale}
ci_n i_n vss {cwire*cscale}
cm m vss {cwire*cscale}
cqf qf vss {cwire*cscale}
cq q vss {cwire*cscale}
ck_p k_p vss {cwire*cscale}
ck_n k_n vss {cwire*cscale}
.ends dqs_gate_latch_set

.subckt dqs_gate in inb gate_en rst_b strobe strobe_b closed vdd vss

* reset
nrst_n rst rst_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ clears four flops and the gate latch
nrst_p rst rst_b vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ clears four flops and the gate latch
nset_b_n set_b rst vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ sets the arm latch, smallest size
nset_b_p set_b rst vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ sets the arm latch, smallest size

* slicer clocks
* The strobe takes the device next to the output in each gate, since open and closed only move while it is low.
neven_ns even_b in even_x vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ series pair at four fins, about as strong as the nor pull-down
neven_no even_x open vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ series pair at four fins, as neven_ns
neven_ps even_b in vdd vdd pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ matches the three-fin stack of the nor pull-up
neven_po even_b open vdd vdd pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ as neven_ps
nodd_ns odd_b inb vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ a little above the nand stack, for the larger drain load of the nor
nodd_nc odd_b closed vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ as nodd_ns
nodd_pc odd_x closed vdd vdd pmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} $ series pair at six fins, pulls as hard as the nand's single device
nodd_ps odd_b inb odd_x vdd pmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} $ series pair at six fins, as nodd_pc
ndrive_e_n strobe even_b vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ slicer clock plus des4 clock at fanout near 2, as dqs_dly drove them
ndrive_e_p strobe even_b vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ balances rise and fall
ndrive_o_n strobe_b odd_b vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ slicer clock plus des4 clock at fanout near 2, as dqs_dly drove them
ndrive_o_p strobe_b odd_b vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ balances rise and fall
ndummy_n dummy even_b vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ no output, gives even_b the load that the counter clock puts on odd_b
ndummy_p dummy even_b vdd vdd pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ no output, gives even_b the load that the counter clock puts on odd_b

* counter clock, rising with every falling strobe edge while open
nck_n ck odd_b vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ drives 16 clocked gates of four flops
nck_p ck odd_b vdd vdd pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ drives 16 clocked gates of four flops
nckb_n ckb ck vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ drives 16 clocked gates of four flops
nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ drives 16 clocked gates of four flops

* falling edges since opening, a johnson count of eight
* One flop changes at each step, so the decode below never passes through a false state.
xcount0 f3_b ck ckb rst f0 vdd vss dqs_gate_flop
xcount1 f0 ck ckb rst f1 vdd vss dqs_gate_flop
xcount2 f1 ck ckb rst f2 vdd vss dqs_gate_flop
xcount3 f2 ck ckb rst f3 vdd vss dqs_gate_flop
nf3b_n f3_b f3 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input and one nand input
nf3b_p f3_b f3 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input and one nand input
nf2b_n f2_b f2 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one nand input
nf2b_p f2_b f2 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one nand input

* last falling edge of a burst next, or closed
nlast_pa last_b f3 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static decode, smallest size
nlast_pb last_b f2_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static decode, smallest size
nlast_na last_b f3 last_x vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static decode, smallest size
nlast_nb last_x f2_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static decode, smallest size
nwrap_pa wrap open vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static decode, smallest size
nwrap_pb wrap last_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static decode, smallest size
nwrap_na wrap open wrap_x vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static decode, smallest size
nwrap_nb wrap_x last_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static decode, smallest size

* arm latch, open while the strobe is high
* The count moves just after each falling edge, so the gate latch is enabled from its value in the high
* phase before. An enable from the live count would open for the first falling edge of every burst,
* while the count still reads zero, and a gate_en already low would close the gate there.
xarm wrap in inb set_b arm vdd vss dqs_gate_latch_set

* gate latch, open while the strobe is low and armed
ntake_pa take_b inb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static, drives three clocked gates
ntake_pb take_b arm vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ static, drives three clocked gates
ntake_na take_b inb take_x vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair at two fins, so take_b falls soon after the strobe
ntake_nb take_x arm vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair at two fins
ntake_n take take_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives two clocked gates
ntake_p take take_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives two clocked gates
xopen gate_en take take_b rst open vdd vss dqs_gate_latch_reset
nclosed_n closed open vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nine fins of the nor, settled within the low phase in which the gate opens
nclosed_p closed open vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nine fins of the nor, settled within the low phase in which the gate opens

* wire loads
crst rst vss {cwire*cscale}
cset_b set_b vss {cwire*cscale}
ceven_b even_b vss {cwire*cscale}
ceven_x even_x vss {cwire*cscale}
codd_b odd_b vss {cwire*cscale}
codd_x odd_x vss {cwire*cscale}
cstrobe strobe vss {cwire*cscale}
cstrobe_b strobe_b vss {cwire*cscale}
cdummy dummy vss {cwire*cscale}
cck ck vss {cwire*cscale}
cckb ckb vss {cwire*cscale}
cf3_b f3_b vss {cwire*cscale}
cf2_b f2_b vss {cwire*cscale}
clast_b last_b vss {cwire*cscale}
clast_x last_x vss {cwire*cscale}
cwrap wrap vss {cwire*cscale}
cwrap_x wrap_x vss {cwire*cscale}
ctake_b take_b vss {cwire*cscale}
ctake_x take_x vss {cwire*cscale}
ctake take vss {cwire*cscale}
cclosed closed vss {cwire*cscale}
.ends dqs_gate
