* one dq or dqs line, near end at the controller pad and far end at the dram pad

.subckt channel_cell a b vss params: z0=40 td=20p skin=0.1 diel=0.1 rdc=0.1
* At unit scale the skin network is 0.33432 ohm and 10.98 pH at 4 GHz, and the
* dielectric network 0.13077 S and 9.947 pF. rs and gd scale them to the cell's
* skin and dielectric loss in dB at 4 GHz.
.param rs={z0*skin/(4.3429*0.33432)} gd={diel/(z0*4.3429*0.13077)}

* The line gives up the l and c that the two networks add at 4 GHz, so that z0
* and td hold there and the dispersion falls on either side.
.param lline={z0*td-1.098e-11*rs} cline={td/z0-9.947e-12*gd}

* rel=10 thins the breakpoints on the lines' delayed edges, which cuts the time
* points of a lane run by about four.
t1 a vss m1 vss z0={sqrt(lline/cline)} td={sqrt(lline*cline)/2} rel=10

* skin effect
r0 m1 s1 {rdc}
r1 s1 s2 {0.0625*rs}
l1 s1 s2 {0.0625*rs/(6.283185*0.25e9)}
r2 s2 s3 {0.125*rs}
l2 s2 s3 {0.125*rs/(6.283185*1e9)}
r3 s3 s4 {0.25*rs}
l3 s3 s4 {0.25*rs/(6.283185*4e9)}
r4 s4 m2 {0.5*rs}
l4 s4 m2 {0.5*rs/(6.283185*16e9)}

* dielectric loss
rd1 m2 d1 {64/gd}
cd1 d1 vss {gd/64/(6.283185*0.5e9)}
rd2 m2 d2 {16/gd}
cd2 d2 vss {gd/16/(6.283185*2e9)}
rd3 m2 d3 {4/gd}
cd3 d3 vss {gd/4/(6.283185*8e9)}
rd4 m2 d4 {1/gd}
cd4 d4 vss {gd/(6.283185*32e9)}

t2 m2 vss b vss z0={sqrt(lline/cline)} td={sqrt(lline*cline)/2} rel=10
.ends channel_cell

.subckt channel near far vss
* loss at 4 ghz and dc resistance, per ps of delay
.param skin_db=0.0102 diel_db=0.01245 rdc_ohm=0.006

* pad and esd
cnear near vss 200f
cfar far vss 200f

* controller package, 45 ohm, 30 ps
xpkg1 near pkg1 vss channel_cell z0=45 td=15p skin={15*skin_db} diel={15*diel_db} rdc={15*rdc_ohm}
xpkg2 pkg1 board0 vss channel_cell z0=45 td=15p skin={15*skin_db} diel={15*diel_db} rdc={15*rdc_ohm}

* board, 40 ohm, 130 ps
xboard1 board0 board1 vss channel_cell z0=40 td=21.667p skin={21.667*skin_db} diel={21.667*diel_db} rdc={21.667*rdc_ohm}
xboard2 board1 board2 vss channel_cell z0=40 td=21.667p skin={21.667*skin_db} diel={21.667*diel_db} rdc={21.667*rdc_ohm}
xboard3 board2 board3 vss channel_cell z0=40 td=21.667p skin={21.667*skin_db} diel={21.667*diel_db} rdc={21.667*rdc_ohm}
xboard4 board3 board4 vss channel_cell z0=40 td=21.667p skin={21.667*skin_db} diel={21.667*diel_db} rdc={21.667*rdc_ohm}
xboard5 board4 board5 vss channel_cell z0=40 td=21.667p skin={21.667*skin_db} diel={21.667*diel_db} rdc={21.667*rdc_ohm}
xboard6 board5 dimm0 vss channel_cell z0=40 td=21.667p skin={21.667*skin_db} diel={21.667*diel_db} rdc={21.667*rdc_ohm}

* dimm, 40 ohm, 50 ps
xdimm1 dimm0 dimm1 vss channel_cell z0=40 td=16.667p skin={16.667*skin_db} diel={16.667*diel_db} rdc={16.667*rdc_ohm}
xdimm2 dimm1 dimm2 vss channel_cell z0=40 td=16.667p skin={16.667*skin_db} diel={16.667*diel_db} rdc={16.667*rdc_ohm}
xdimm3 dimm2 far vss channel_cell z0=40 td=16.667p skin={16.667*skin_db} diel={16.667*diel_db} rdc={16.667*rdc_ohm}
.ends channel
