.subckt dram dq dqs_t dqs_c d s_t s_c oe odt vddq_dram vddqs_dram vss
xdq dq d oe odt vddq_dram vss dram_line
xdqs_t dqs_t s_t oe odt vddqs_dram vss dram_line
xdqs_c dqs_c s_c oe odt vddqs_dram vss dram_line
.ends dram

.subckt dram_line pad d oe odt vddq vss

* enable
noe_p oe_b oe vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ static control, two gates of load
noe_n oe_b oe vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ static control

* pull-up gate, nand of d and oe
nua_d up_a d vddq vddq pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ first stage, light load on the 200 ohm source
nua_oe up_a oe vddq vddq pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ matches nua_d
nub_d up_a d up_x vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ series pair at the size of the pull-ups
nub_oe up_x oe vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ matches nub_d
nuc_p up_b up_a vddq vddq pmos_lvt l=20n nfin=10 asej={asd(10)} adej={asd(10)} psej={psd(10)} pdej={psd(10)} $ about fanout 4 onto the last stage
nuc_n up_b up_a vss vss nmos_lvt l=20n nfin=10 asej={asd(10)} adej={asd(10)} psej={psd(10)} pdej={psd(10)} $ about fanout 4 onto the last stage
nud_p up_gate up_b vddq vddq pmos_lvt l=20n nfin=30 asej={asd(30)} adej={asd(30)} psej={psd(30)} pdej={psd(30)} $ turns nup off, sets the falling pad edge near 30 ps
nud_n up_gate up_b vss vss nmos_lvt l=20n nfin=14 asej={asd(14)} adej={asd(14)} psej={psd(14)} pdej={psd(14)} $ turns nup on, sets the rising pad edge near 30 ps

* pull-down gate, nor of d and oe_b
nda_d dn_x d vddq vddq pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ series pair, matches the nand's delay
nda_oe dn_a oe_b dn_x vddq pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ matches nda_d
ndb_d dn_a d vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ same input load as nub_d
ndb_oe dn_a oe_b vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ matches ndb_d
ndc_p dn_b dn_a vddq vddq pmos_lvt l=20n nfin=10 asej={asd(10)} adej={asd(10)} psej={psd(10)} pdej={psd(10)} $ about fanout 4 onto the last stage
ndc_n dn_b dn_a vss vss nmos_lvt l=20n nfin=10 asej={asd(10)} adej={asd(10)} psej={psd(10)} pdej={psd(10)} $ about fanout 4 onto the last stage
ndd_p dn_gate dn_b vddq vddq pmos_lvt l=20n nfin=30 asej={asd(30)} adej={asd(30)} psej={psd(30)} pdej={psd(30)} $ turns ndn on, sets the falling pad edge near 30 ps
ndd_n dn_gate dn_b vss vss nmos_lvt l=20n nfin=14 asej={asd(14)} adej={asd(14)} psej={psd(14)} pdej={psd(14)} $ turns ndn off, sets the rising pad edge near 30 ps

* driver legs
nup up_leg up_gate vddq vddq pmos_lvt l=20n nfin=1800 asej={asd(1800)} adej={asd(1800)} psej={psd(1800)} pdej={psd(1800)} $ about 4 ohm at vddq/2, so corners move the 34 ohm leg by about 5 %
ndn dn_leg dn_gate vss vss nmos_lvt l=20n nfin=1300 asej={asd(1300)} adej={asd(1300)} psej={psd(1300)} pdej={psd(1300)} $ about 4 ohm at vddq/2, as nup
* Leg resistors are board-side parts and do not follow rscale. Each is set so
* that its leg is 34 or 60 ohm at vddq/2 at the typical corner.
rup up_leg pad 29.6
rdn dn_leg pad 29.6

* termination
nta_p odt_b odt vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ static control
nta_n odt_b odt vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)} $ static control
ntb_p odt_a odt_b vddq vddq pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ buffer before the large gate
ntb_n odt_a odt_b vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ buffer before the large gate
ntc_p odt_gate odt_a vddq vddq pmos_lvt l=20n nfin=16 asej={asd(16)} adej={asd(16)} psej={psd(16)} pdej={psd(16)} $ switches the termination within about 100 ps
ntc_n odt_gate odt_a vss vss nmos_lvt l=20n nfin=16 asej={asd(16)} adej={asd(16)} psej={psd(16)} pdej={psd(16)} $ switches the termination within about 100 ps
nodt odt_leg odt_gate vddq vddq pmos_lvt l=20n nfin=1200 asej={asd(1200)} adej={asd(1200)} psej={psd(1200)} pdej={psd(1200)} $ about 6 ohm at vddq/2, so corners move the 60 ohm leg by about 5 %
rodt odt_leg pad 53.6

* wire loads
coe_b oe_b vss {cwire*cscale}
cup_a up_a vss {cwire*cscale}
cup_x up_x vss {cwire*cscale}
cup_b up_b vss {cwire*cscale}
cup_gate up_gate vss {cwire*cscale}
cdn_x dn_x vss {cwire*cscale}
cdn_a dn_a vss {cwire*cscale}
cdn_b dn_b vss {cwire*cscale}
cdn_gate dn_gate vss {cwire*cscale}
cup_leg up_leg vss {cwire*cscale}
cdn_leg dn_leg vss {cwire*cscale}
codt_b odt_b vss {cwire*cscale}
codt_a odt_a vss {cwire*cscale}
codt_gate odt_gate vss {cwire*cscale}
codt_leg odt_leg vss {cwire*cscale}
cpad pad vss {cwire*cscale}
.ends dram_line
