dram model driver and termination resistance at vddq/2, and its pad edge into the channel
.include dram.sp
.include channel.sp

* supplies
vdram vddq_dram 0 {vddq}
vdrams vddqs_dram 0 {vddq}
vctl vddq 0 {vddq}

* static cmos levels
vhigh high_src 0 {vddq}
vlow low_src 0 0
rhigh high_src high 200
rlow low_src low 200

* every pad held at vddq/2, dq through its own current sense
vhalf half 0 {vddq/2}
vsense_pu half pu_dq 0
vsense_pd half pd_dq 0
vsense_odt half odt_dq 0
xpu pu_dq half half high high high high low vddq_dram vddqs_dram 0 dram
xpd pd_dq half half low low low high low vddq_dram vddqs_dram 0 dram
xodt odt_dq half half low low low low high vddq_dram vddqs_dram 0 dram

* read burst, one rising and one falling edge
vd d_src 0 pwl(0 0 300p 0 318p {vddq} 1300p {vddq} 1318p 0)
vs sc_src 0 pwl(0 {vddq} 300p {vddq} 318p 0 1300p 0 1318p {vddq})
rd d_src d 200
rs_t d_src s_t 200
rs_c sc_src s_c 200
xdram dq dqs_t dqs_c d s_t s_c high low vddq_dram vddqs_dram 0 dram
xdq dq dq_ctl 0 channel
xdqs_t dqs_t dqs_t_ctl 0 channel
xdqs_c dqs_c dqs_c_ctl 0 channel

* controller end, a second model with only its 60 ohm termination on
xctl dq_ctl dqs_t_ctl dqs_c_ctl low low low low high vddq vddq 0 dram

.control
op
let pu_ohm = (v(vddq_dram)-v(half))/(-i(vsense_pu))
let pd_ohm = v(half)/i(vsense_pd)
let odt_ohm = (v(vddq_dram)-v(half))/(-i(vsense_odt))
print pu_ohm pd_ohm odt_ohm

* The pad levels are read before the edge and 200 ps after it, ahead of the
* reflection from the controller end, which returns about 450 ps after the edge.
tran 0.5p 1.6n
meas tran rise_from_v find v(dq) at=300p
meas tran rise_to_v find v(dq) at=500p
meas tran fall_from_v find v(dq) at=1300p
meas tran fall_to_v find v(dq) at=1500p
let rise_20 = rise_from_v+0.2*(rise_to_v-rise_from_v)
let rise_80 = rise_from_v+0.8*(rise_to_v-rise_from_v)
let fall_20 = fall_from_v+0.2*(fall_to_v-fall_from_v)
let fall_80 = fall_from_v+0.8*(fall_to_v-fall_from_v)
meas tran rise_sec trig v(dq) val=$&rise_20 rise=1 td=300p targ v(dq) val=$&rise_80 rise=1 td=300p
meas tran fall_sec trig v(dq) val=$&fall_20 fall=1 td=1300p targ v(dq) val=$&fall_80 fall=1 td=1300p
let rise_ps = rise_sec*1e12
let fall_ps = fall_sec*1e12
print rise_ps fall_ps
.endc
.end
