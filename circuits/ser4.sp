.subckt ser4_dff d ck q qn vdd vss

* local clock
nmp_cn cn ck vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives four clocked gates at 4 GHz
nmn_cn cn ck vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives four clocked gates at 4 GHz
nmp_cp cp cn vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives four clocked gates at 4 GHz
nmn_cp cp cn vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives four clocked gates at 4 GHz
ccn cn vss {cwire*cscale}
ccp cp vss {cwire*cscale}

* master, open while ck is low
nmp_md1 md1 d vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ master input, one gate load
nmp_md2 m cp md1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ master input, one gate load
nmn_md2 m cn mn1 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ master input, one gate load
nmn_md1 mn1 d vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ master input, one gate load
nmp_mb mb m vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives the master keeper only
nmn_mb mb m vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives the master keeper only
nmp_mk1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
nmp_mk2 m cn mk1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
nmn_mk2 m cp mk3 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
nmn_mk1 mk3 mb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
cmd1 md1 vss {cwire*cscale}
cmn1 mn1 vss {cwire*cscale}
cm m vss {cwire*cscale}
cmb mb vss {cwire*cscale}
cmk1 mk1 vss {cwire*cscale}
cmk3 mk3 vss {cwire*cscale}

* slave, open while ck is high
nmp_sd1 sd1 m vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ stacked pair, sets clock to q
nmp_sd2 s cn sd1 vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ stacked pair, sets clock to q
nmn_sd2 s cp sn1 vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ stacked pair, sets clock to q
nmn_sd1 sn1 m vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ stacked pair, sets clock to q
nmp_sk1 sk1 qn vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
nmp_sk2 s cp sk1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
nmn_sk2 s cn sk3 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
nmn_sk1 sk3 qn vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
csd1 sd1 vss {cwire*cscale}
csn1 sn1 vss {cwire*cscale}
cs s vss {cwire*cscale}
csk1 sk1 vss {cwire*cscale}
csk3 sk3 vss {cwire*cscale}

* outputs
nmp_qn qn s vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives q, the keeper and up to four gates
nmn_qn qn s vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives q, the keeper and up to four gates
nmp_q q qn vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives up to four gates
nmn_q q qn vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives up to four gates
cqn qn vss {cwire*cscale}
cq q vss {cwire*cscale}
.ends ser4_dff

.subckt ser4_latch d en q vdd vss

* local enable
nmp_eb eb en vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives two clocked gates
nmn_eb eb en vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives two clocked gates
nmp_ep ep eb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives two clocked gates
nmn_ep ep eb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ drives two clocked gates
ceb eb vss {cwire*cscale}
cep ep vss {cwire*cscale}

* input, open while en is high
nmp_d1 xd1 d vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ stacked pair, sets d to q
nmp_d2 x eb xd1 vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ stacked pair, sets d to q
nmn_d2 x ep xn1 vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ stacked pair, sets d to q
nmn_d1 xn1 d vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ stacked pair, sets d to q
cxd1 xd1 vss {cwire*cscale}
cxn1 xn1 vss {cwire*cscale}
cx x vss {cwire*cscale}

* keeper, closed while en is low
nmp_k1 xk1 q vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
nmp_k2 x ep xk1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
nmn_k2 x eb xk3 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
nmn_k1 xk3 q vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ keeper, weakest legal size
cxk1 xk1 vss {cwire*cscale}
cxk3 xk3 vss {cwire*cscale}

* output
nmp_q q x vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives the keeper and one mux gate
nmn_q q x vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ drives the keeper and one mux gate
cq q vss {cwire*cscale}
.ends ser4_latch

.subckt ser4 ck rst_b d0 d1 d2 d3 txclk dout vdd vss

* clock input
nmp_c0 c0 ck vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ 5:4 balances rise and fall, so the duty cycle holds
nmn_c0 c0 ck vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 5:4 balances rise and fall, so the duty cycle holds
cc0 c0 vss {cwire*cscale}

* phase splitter
nmp_a1 a1 c0 vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ 5:4 balances rise and fall, so the duty cycle holds
nmn_a1 a1 c0 vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 5:4 balances rise and fall, so the duty cycle holds
nmn_b1 c0 vdd b1 vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ pass gate, delay of one inverter
nmp_b1 c0 vss b1 vdd pmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ pass gate, p side wider so it passes both edges alike
ca1 a1 vss {cwire*cscale}
cb1 b1 vss {cwire*cscale}

nmp_a2 a2 a1 vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ 5:4 balances rise and fall, so the duty cycle holds
nmn_a2 a2 a1 vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 5:4 balances rise and fall, so the duty cycle holds
nmp_b2 b2 b1 vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ 5:4 balances rise and fall, so the duty cycle holds
nmn_b2 b2 b1 vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 5:4 balances rise and fall, so the duty cycle holds
nmp_x2a a2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns a2 and b2
nmn_x2a a2 b2 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns a2 and b2
nmp_x2b b2 a2 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns a2 and b2
nmn_x2b b2 a2 vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns a2 and b2
ca2 a2 vss {cwire*cscale}
cb2 b2 vss {cwire*cscale}

* mux clocks
nmp_mt mck_t a2 vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ 5:4 balances rise and fall, so the duty cycle holds
nmn_mt mck_t a2 vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 5:4 balances rise and fall, so the duty cycle holds
nmp_mc mck_c b2 vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ 5:4 balances rise and fall, so the duty cycle holds
nmn_mc mck_c b2 vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ 5:4 balances rise and fall, so the duty cycle holds
nmp_x3a mck_t mck_c vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns the mux clocks
nmn_x3a mck_t mck_c vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns the mux clocks
nmp_x3b mck_c mck_t vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns the mux clocks
nmn_x3b mck_c mck_t vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ weak cross-coupling aligns the mux clocks
cmck_t mck_t vss {cwire*cscale}
cmck_c mck_c vss {cwire*cscale}

* register clocks
nmp_ft fck_t a2 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ six clock pins
nmn_ft fck_t a2 vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ six clock pins
nmp_fc fck_c b2 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ one clock pin, kept equal to fck_t for the load on b2
nmn_fc fck_c b2 vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ one clock pin, kept equal to fck_t for the load on b2
cfck_t fck_t vss {cwire*cscale}
cfck_c fck_c vss {cwire*cscale}

* reset synchroniser and divider
xsync1 rst_b fck_t sync1 sync1_b vdd vss ser4_dff
xsync2 sync1 fck_t run run_b vdd vss ser4_dff
nmp_nr1 nr1 run_b vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nor pull-up stack
nmp_nr2 div_d div_q nr1 vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nor pull-up stack
nmn_nr1 div_d run_b vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nor pull-down
nmn_nr2 div_d div_q vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nor pull-down
cnr1 nr1 vss {cwire*cscale}
cdiv_d div_d vss {cwire*cscale}
xdiv div_d fck_t div_q div_qb vdd vss ser4_dff
csync1 sync1 vss {cwire*cscale}
csync1_b sync1_b vss {cwire*cscale}
crun run vss {cwire*cscale}
crun_b run_b vss {cwire*cscale}
cdiv_q div_q vss {cwire*cscale}
cdiv_qb div_qb vss {cwire*cscale}

* txclk and capture clock
nmp_t1 t1 div_q vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ first of two buffer stages
nmn_t1 t1 div_q vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ first of two buffer stages
nmp_t2 txclk t1 vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ drives the logic's launch clock
nmn_t2 txclk t1 vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ drives the logic's launch clock
ct1 t1 vss {cwire*cscale}
ctxclk txclk vss {cwire*cscale}
nmp_k kck div_q vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ four clock pins
nmn_k kck div_q vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ four clock pins
ckck kck vss {cwire*cscale}

* capture on the falling edge of txclk
xcap0 d0 kck r0 r0_b vdd vss ser4_dff
xcap1 d1 kck r1 r1_b vdd vss ser4_dff
xcap2 d2 kck r2 r2_b vdd vss ser4_dff
xcap3 d3 kck r3 r3_b vdd vss ser4_dff
cr0 r0 vss {cwire*cscale}
cr1 r1 vss {cwire*cscale}
cr2 r2 vss {cwire*cscale}
cr3 r3 vss {cwire*cscale}
cr0_b r0_b vss {cwire*cscale}
cr1_b r1_b vss {cwire*cscale}
cr2_b r2_b vss {cwire*cscale}
cr3_b r3_b vss {cwire*cscale}

* d2 and d3 held while txclk is low
xhold2 r2 div_q l2 vdd vss ser4_latch
xhold3 r3 div_q l3 vdd vss ser4_latch
cl2 l2 vss {cwire*cscale}
cl3 l3 vss {cwire*cscale}

* 4:2 on txclk
* d0 and d1 are selected only in the half cycle after their capture, so the select never races
* the capture registers. d2 and d3 wait in the latches above for the other half.
nmp_e0 e0 r0 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmp_e0s e0 div_q vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmn_e0s e0 div_q e0n vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmn_e0 e0n r0 vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmp_e2 e2 l2 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmp_e2s e2 div_qb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmn_e2s e2 div_qb e2n vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmn_e2 e2n l2 vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmp_ea even e0 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmp_eb even e2 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmn_eb even e2 ean vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmn_ea ean e0 vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
ce0 e0 vss {cwire*cscale}
ce0n e0n vss {cwire*cscale}
ce2 e2 vss {cwire*cscale}
ce2n e2n vss {cwire*cscale}
cean ean vss {cwire*cscale}
ceven even vss {cwire*cscale}

nmp_o1 o1 r1 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmp_o1s o1 div_q vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmn_o1s o1 div_q o1n vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmn_o1 o1n r1 vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmp_o3 o3 l3 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmp_o3s o3 div_qb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmn_o3s o3 div_qb o3n vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmn_o3 o3n l3 vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmp_oa odd o1 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmp_ob odd o3 vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)} $ nand, half a txclk cycle to settle
nmn_ob odd o3 oan vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
nmn_oa oan o1 vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ nand, half a txclk cycle to settle
co1 o1 vss {cwire*cscale}
co1n o1n vss {cwire*cscale}
co3 o3 vss {cwire*cscale}
co3n o3n vss {cwire*cscale}
coan oan vss {cwire*cscale}
codd odd vss {cwire*cscale}

* retiming on ck
* both halves are sampled on the rising edge of ck. the even half is then held through ck high
* and the odd half waits one more cycle, so each is steady while the 2:1 stage selects it.
xeven even fck_t a_even a_even_b vdd vss ser4_dff
xodd odd fck_t b_odd b_odd_b vdd vss ser4_dff
xeven_late a_even fck_c a_late vdd vss ser4_latch
xodd_late b_odd fck_t b_late b_late_b vdd vss ser4_dff
ca_even a_even vss {cwire*cscale}
ca_even_b a_even_b vss {cwire*cscale}
cb_odd b_odd vss {cwire*cscale}
cb_odd_b b_odd_b vss {cwire*cscale}
ca_late a_late vss {cwire*cscale}
cb_late b_late vss {cwire*cscale}
cb_late_b b_late_b vss {cwire*cscale}

* 2:1 on ck
nmp_xa xa a_late vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ data input, settled a half cycle early
nmp_xc xa mck_t vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ clock pull-up, matched to the stack below
nmn_xc xa mck_t xan vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ clock next to the output for speed
nmn_xa xan a_late vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ data input of the stack
nmp_ya ya b_late vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ data input, settled a half cycle early
nmp_yc ya mck_c vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ clock pull-up, matched to the stack below
nmn_yc ya mck_c yan vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ clock next to the output for speed
nmn_ya yan b_late vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ data input of the stack
cxa xa vss {cwire*cscale}
cxan xan vss {cwire*cscale}
cya ya vss {cwire*cscale}
cyan yan vss {cwire*cscale}

nmp_oxa dout xa vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ drives the predriver input, rise matched to the stacked fall
nmp_oya dout ya vdd vdd pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)} $ drives the predriver input, rise matched to the stacked fall
nmn_oxa dout xa doutx vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ one of two stacks in opposite order, so both inputs fall alike
nmn_oxb doutx ya vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ one of two stacks in opposite order, so both inputs fall alike
nmn_oya dout ya douty vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ one of two stacks in opposite order, so both inputs fall alike
nmn_oyb douty xa vss vss nmos_lvt l=20n nfin=3 asej={asd(3)} adej={asd(3)} psej={psd(3)} pdej={psd(3)} $ one of two stacks in opposite order, so both inputs fall alike
cdoutx doutx vss {cwire*cscale}
cdouty douty vss {cwire*cscale}
cdout dout vss {cwire*cscale}
.ends ser4
