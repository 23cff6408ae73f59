.subckt des4_flop d ck ckb q vdd vss

* master, open while ck is low
nmi_pd mi_p d vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
nmi_pc m ck mi_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
nmi_nc m ckb mi_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
nmi_nd mi_n d vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ input stage, smallest size
nmf_p mb m vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives the slave and the keeper
nmf_n mb m vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives the slave and the keeper
nmk_pd mk_p mb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nmk_pc m ckb mk_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nmk_nc m ck mk_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nmk_nd mk_n mb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size

* slave, open while ck is high
nsi_pd si_p mb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ transfer stage, smallest size
nsi_pc s ckb si_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ transfer stage, smallest size
nsi_nc s ck si_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ transfer stage, smallest size
nsi_nd si_n mb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ transfer stage, smallest size
nsf_p q s vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives the next stage, the keeper and a port wire
nsf_n q s vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives the next stage, the keeper and a port wire
nsk_pd sk_p q vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nsk_pc s ck sk_p vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nsk_nc s ckb sk_n vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size
nsk_nd sk_n q vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, smallest size

* wire loads
cmi_p mi_p vss {cwire*cscale}
cmi_n mi_n vss {cwire*cscale}
cm m vss {cwire*cscale}
cmb mb vss {cwire*cscale}
cmk_p mk_p vss {cwire*cscale}
cmk_n mk_n vss {cwire*cscale}
csi_p si_p vss {cwire*cscale}
csi_n si_n vss {cwire*cscale}
cs s vss {cwire*cscale}
cq q vss {cwire*cscale}
csk_p sk_p vss {cwire*cscale}
csk_n sk_n vss {cwire*cscale}
.ends des4_flop

.subckt des4_flop_reset d ck ckb r q vdd vss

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
cmk_p mk_p vss {cwire*cscale}
cmk_n mk_n vss {cwire*cscale}
csi_p si_p vss {cwire*cscale}
csi_n si_n vss {cwire*cscale}
cs s vss {cwire*cscale}
cq q vss {cwire*cscale}
csk_p sk_p vss {cwire*cscale}
csk_n sk_n vss {cwire*cscale}
cmf mf vss {cwire*cscale}
csf sf vss {cwire*cscale}
.ends des4_flop_reset

.subckt des4 clk din rst_b wck_in wck_out q0 q1 q2 q3 vdd vss

* clock buffers
nck1_n clk_b clk vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ input load equal to a 2-fin inverter
nck1_p clk_b clk vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ input load equal to a 2-fin inverter
nck2_n ck clk_b vss vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} $ drives 60 clocked gates of 15 flops
nck2_p ck clk_b vdd vdd pmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} $ drives 60 clocked gates of 15 flops
nck3_n ckb ck vss vss nmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} $ drives 60 clocked gates of 15 flops
nck3_p ckb ck vdd vdd pmos_lvt l=20n nfin=6 asej={asd(6)} adej={asd(6)} psej={psd(6)} pdej={psd(6)} $ drives 60 clocked gates of 15 flops

* data input
* din passes two inverters to match the clock buffer, which keeps the hold margin when the slicer is fast.
ndi1_n din_b din vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one fin of load on the slicer
ndi1_p din_b din vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one fin of load on the slicer
ndi2_n data din_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one flop input
ndi2_p data din_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives one flop input

* shift register, newest bit in shift0
xshift0 data ck ckb shift0 vdd vss des4_flop
xshift1 shift0 ck ckb shift1 vdd vss des4_flop
xshift2 shift1 ck ckb shift2 vdd vss des4_flop
xshift3 shift2 ck ckb shift3 vdd vss des4_flop

* release synchroniser
nrst_n rst rst_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ two flop resets
nrst_p rst rst_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ two flop resets
xsync1 vdd ck ckb rst sync1 vdd vss des4_flop_reset
xsync2 sync1 ck ckb rst run vdd vss des4_flop_reset
nhold_n hold run vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop reset
nhold_p hold run vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop reset

* divide by four
* Only div_a is held, which keeps the reset gate out of the wck_out path. div_b clears on the first strobe edge.
xdiv_a div_bb ck ckb hold div_a vdd vss des4_flop_reset
xdiv_b div_a ck ckb div_b vdd vss des4_flop
ndb_n div_bb div_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
ndb_p div_bb div_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
nwb_n wck_b div_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ first stage of the word clock buffer
nwb_p wck_b div_b vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ first stage of the word clock buffer
nwo_n wck_out wck_b vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ drives both word clock inputs and rclk
nwo_p wck_out wck_b vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ drives both word clock inputs and rclk

* load enable, one cycle per word
* wck_in is only sampled by a flop, so in the odd instance it has half a strobe period to arrive.
xseen1 wck_in ck ckb seen1 vdd vss des4_flop
xseen2 seen1 ck ckb seen2 vdd vss des4_flop
xseen3 seen2 ck ckb seen3 vdd vss des4_flop
nsb_n seen3_b seen3 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one gate
nsb_p seen3_b seen3 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one gate
nlb_na load_b seen2 lm vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair of the nand
nlb_nb lm seen3_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ series pair of the nand
nlb_pa load_b seen2 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ parallel pull-up of the nand
nlb_pb load_b seen3_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ parallel pull-up of the nand
nld_n load load_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives eight mux gates
nld_p load load_b vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives eight mux gates

* word register, earliest bit in q0
* The third clk edge after wck_in rises loads it, which keeps every word change
* about half a strobe period or more clear of the edges of rclk in both instances.
nmx0_na next0_b load mxa0 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx0_nb mxa0 shift3 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx0_nc next0_b load_b mxb0 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx0_nd mxb0 word0 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx0_pa mxc0 load vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx0_pb mxc0 shift3 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx0_pc next0_b load_b mxc0 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx0_pd next0_b word0 mxc0 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmo0_n next0 next0_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
nmo0_p next0 next0_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
xword0 next0 ck ckb word0 vdd vss des4_flop
nob0_n word0_b word0 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ output buffer, delays the word change away from the fall of rclk
nob0_p word0_b word0 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ output buffer, delays the word change away from the fall of rclk
noq0_n q0 word0_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives a logic input and the port wire
noq0_p q0 word0_b vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives a logic input and the port wire
nmx1_na next1_b load mxa1 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx1_nb mxa1 shift2 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx1_nc next1_b load_b mxb1 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx1_nd mxb1 word1 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx1_pa mxc1 load vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx1_pb mxc1 shift2 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx1_pc next1_b load_b mxc1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx1_pd next1_b word1 mxc1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmo1_n next1 next1_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
nmo1_p next1 next1_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
xword1 next1 ck ckb word1 vdd vss des4_flop
nob1_n word1_b word1 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ output buffer, delays the word change away from the fall of rclk
nob1_p word1_b word1 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ output buffer, delays the word change away from the fall of rclk
noq1_n q1 word1_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives a logic input and the port wire
noq1_p q1 word1_b vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives a logic input and the port wire
nmx2_na next2_b load mxa2 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx2_nb mxa2 shift1 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx2_nc next2_b load_b mxb2 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx2_nd mxb2 word2 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx2_pa mxc2 load vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx2_pb mxc2 shift1 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx2_pc next2_b load_b mxc2 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx2_pd next2_b word2 mxc2 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmo2_n next2 next2_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
nmo2_p next2 next2_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
xword2 next2 ck ckb word2 vdd vss des4_flop
nob2_n word2_b word2 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ output buffer, delays the word change away from the fall of rclk
nob2_p word2_b word2 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ output buffer, delays the word change away from the fall of rclk
noq2_n q2 word2_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives a logic input and the port wire
noq2_p q2 word2_b vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives a logic input and the port wire
nmx3_na next3_b load mxa3 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx3_nb mxa3 shift0 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx3_nc next3_b load_b mxb3 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx3_nd mxb3 word3 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx3_pa mxc3 load vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx3_pb mxc3 shift0 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx3_pc next3_b load_b mxc3 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmx3_pd next3_b word3 mxc3 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ and-or-invert, smallest size
nmo3_n next3 next3_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
nmo3_p next3 next3_b vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ one flop input
xword3 next3 ck ckb word3 vdd vss des4_flop
nob3_n word3_b word3 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ output buffer, delays the word change away from the fall of rclk
nob3_p word3_b word3 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ output buffer, delays the word change away from the fall of rclk
noq3_n q3 word3_b vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives a logic input and the port wire
noq3_p q3 word3_b vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives a logic input and the port wire

* wire loads
cclk_b clk_b vss {cwire*cscale}
cck ck vss {cwire*cscale}
cckb ckb vss {cwire*cscale}
cdin_b din_b vss {cwire*cscale}
cdata data vss {cwire*cscale}
crst rst vss {cwire*cscale}
chold hold vss {cwire*cscale}
cdiv_bb div_bb vss {cwire*cscale}
cwck_b wck_b vss {cwire*cscale}
cwck_out wck_out vss {cwire*cscale}
cseen3_b seen3_b vss {cwire*cscale}
cload_b load_b vss {cwire*cscale}
clm lm vss {cwire*cscale}
cload load vss {cwire*cscale}
cmxa0 mxa0 vss {cwire*cscale}
cmxb0 mxb0 vss {cwire*cscale}
cmxc0 mxc0 vss {cwire*cscale}
cnext0_b next0_b vss {cwire*cscale}
cnext0 next0 vss {cwire*cscale}
cmxa1 mxa1 vss {cwire*cscale}
cmxb1 mxb1 vss {cwire*cscale}
cmxc1 mxc1 vss {cwire*cscale}
cnext1_b next1_b vss {cwire*cscale}
cnext1 next1 vss {cwire*cscale}
cmxa2 mxa2 vss {cwire*cscale}
cmxb2 mxb2 vss {cwire*cscale}
cmxc2 mxc2 vss {cwire*cscale}
cnext2_b next2_b vss {cwire*cscale}
cnext2 next2 vss {cwire*cscale}
cmxa3 mxa3 vss {cwire*cscale}
cmxb3 mxb3 vss {cwire*cscale}
cmxc3 mxc3 vss {cwire*cscale}
cnext3_b next3_b vss {cwire*cscale}
cnext3 next3 vss {cwire*cscale}
cword0_b word0_b vss {cwire*cscale}
cq0 q0 vss {cwire*cscale}
cword1_b word1_b vss {cwire*cscale}
cq1 q1 vss {cwire*cscale}
cword2_b word2_b vss {cwire*cscale}
cq2 q2 vss {cwire*cscale}
cword3_b word3_b vss {cwire*cscale}
cq3 q3 vss {cwire*cscale}
.ends des4
