pod_predrv bench, 32 bits of PRBS7 at 8 Gb/s into seven legs each way

.param vdd=0.7 vddq=0.7 rscale=1 cscale=1

* supplies, legs apart so that their gate drive is counted with the predriver
vsupply vddq 0 {vddq}
vlegs vleg 0 {vddq}
vcode code4 0 {vddq}

* data and modes
vdata data_src 0 pwl(0p {vddq} 417p {vddq} 432p 0 1042p 0 1057p {vddq} 1292p {vddq} 1307p 0
+ 1792p 0 1807p {vddq} 1917p {vddq} 1932p 0 2042p 0 2057p {vddq} 2167p {vddq} 2182p 0
+ 2542p 0 2557p {vddq} 3042p {vddq} 3057p 0 3292p 0 3307p {vddq} 3417p {vddq} 3432p 0
+ 3792p 0 3807p {vddq} 3917p {vddq} 3932p 0 4042p 0 4057p {vddq} 4292p {vddq} 4307p 0
+ 4542p 0 4557p {vddq} 4917p {vddq} 4932p 0 5042p 0 5057p {vddq} 5167p {vddq} 5182p 0
+ 5292p 0 5307p {vddq} 5417p {vddq} 5432p 0 5667p 0 5682p {vddq})
rdata data_src din 200
vwr wr_src 0 pwl(0 {vddq} 5380p {vddq} 5395p 0)
rwr wr_src wr_en 200
vd48 d48_src 0 pwl(0 0 4380p 0 4395p {vddq})
rd48 d48_src drv48 200

xdut din wr_en drv48 pu_a pu_b pd_a pd_b vddq 0 pod_predrv

* legs at code 16 on one pad, with no channel
xpu0 pu_a code4 0 0 0 0 pad vleg 0 pod_leg_pu
xpu1 pu_a code4 0 0 0 0 pad vleg 0 pod_leg_pu
xpu2 pu_a code4 0 0 0 0 pad vleg 0 pod_leg_pu
xpu3 pu_a code4 0 0 0 0 pad vleg 0 pod_leg_pu
xpu4 pu_a code4 0 0 0 0 pad vleg 0 pod_leg_pu
xpu5 pu_b code4 0 0 0 0 pad vleg 0 pod_leg_pu
xpu6 pu_b code4 0 0 0 0 pad vleg 0 pod_leg_pu
xpd0 pd_a code4 0 0 0 0 pad vleg 0 pod_leg_pd
xpd1 pd_a code4 0 0 0 0 pad vleg 0 pod_leg_pd
xpd2 pd_a code4 0 0 0 0 pad vleg 0 pod_leg_pd
xpd3 pd_a code4 0 0 0 0 pad vleg 0 pod_leg_pd
xpd4 pd_a code4 0 0 0 0 pad vleg 0 pod_leg_pd
xpd5 pd_b code4 0 0 0 0 pad vleg 0 pod_leg_pd
xpd6 pd_b code4 0 0 0 0 pad vleg 0 pod_leg_pd

* every step is the cap, so the cap sets the work. against 1 ps, 2 ps moved pu_pd_skew_ps and
* nonoverlap_ps by 0.08 ps at most, both to the passing side
.tran 1p 6.4n 0 2p

.control
run
let vth = mean(v(vddq))/2
compose sent values 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1
let nbits = length(sent)
let first = 300p
let unit = 125p

* edge times from din to each output
let rise_pu = 0
let rise_pd = 0
let fall_pu = 0
let fall_pd = 0
let count_rise = 0
let count_fall = 0
let worst_ab = 0
let gap = 1
let n = 1
while n < nbits
  if sent[n] ne sent[n-1]
    let tfrom = first + n*unit - 40p
    let tto = tfrom + unit
    meas tran tin when v(din)=$&vth cross=1 from=$&tfrom to=$&tto > /dev/null
    meas tran tpu_a when v(pu_a)=$&vth cross=1 from=$&tin to=$&tto > /dev/null
    meas tran tpu_b when v(pu_b)=$&vth cross=1 from=$&tin to=$&tto > /dev/null
    meas tran tpd_a when v(pd_a)=$&vth cross=1 from=$&tin to=$&tto > /dev/null
    meas tran tpd_b when v(pd_b)=$&vth cross=1 from=$&tin to=$&tto > /dev/null
    if sent[n] gt 0
      let rise_pu = rise_pu + tpu_a - tin
      let fall_pd = fall_pd + tpd_a - tin
      let count_rise = count_rise + 1
      let on_first = tpu_a
      if tpu_b lt on_first
        let on_first = tpu_b
      end
      let off_last = tpd_a
      if tpd_b gt off_last
        let off_last = tpd_b
      end
    else
      let fall_pu = fall_pu + tpu_a - tin
      let rise_pd = rise_pd + tpd_a - tin
      let count_fall = count_fall + 1
      let on_first = tpd_a
      if tpd_b lt on_first
        let on_first = tpd_b
      end
      let off_last = tpu_a
      if tpu_b gt off_last
        let off_last = tpu_b
      end
    end
    if on_first - off_last lt gap
      let gap = on_first - off_last
    end
    if abs(tpu_a - tpu_b) gt worst_ab
      let worst_ab = abs(tpu_a - tpu_b)
    end
    if abs(tpd_a - tpd_b) gt worst_ab
      let worst_ab = abs(tpd_a - tpd_b)
    end
  end
  let n = n + 1
end

* output levels with drv48 high, then with wr_en low
meas tran b_high max v(pu_b) from=4.6n to=5.3n > /dev/null
meas tran b_high2 max v(pd_b) from=4.6n to=5.3n > /dev/null
meas tran a_high max v(pu_a) from=4.6n to=5.3n > /dev/null
meas tran a_high2 max v(pd_a) from=4.6n to=5.3n > /dev/null
meas tran off_high max v(pu_a) from=5.6n to=6.3n > /dev/null
meas tran off_high2 max v(pd_a) from=5.6n to=6.3n > /dev/null
meas tran off_high3 max v(pu_b) from=5.6n to=6.3n > /dev/null
meas tran off_high4 max v(pd_b) from=5.6n to=6.3n > /dev/null
let mode_errors = 0
let low_limit = vth/5
let high_limit = 2*vth - vth/5
if b_high gt low_limit
  let mode_errors = mode_errors + 1
end
if b_high2 gt low_limit
  let mode_errors = mode_errors + 1
end
if a_high lt high_limit
  let mode_errors = mode_errors + 1
end
if a_high2 lt high_limit
  let mode_errors = mode_errors + 1
end
if off_high gt low_limit
  let mode_errors = mode_errors + 1
end
if off_high2 gt low_limit
  let mode_errors = mode_errors + 1
end
if off_high3 gt low_limit
  let mode_errors = mode_errors + 1
end
if off_high4 gt low_limit
  let mode_errors = mode_errors + 1
end

* energy over the compared bits
let tend = first + nbits*unit
meas tran charge_pre integ i(vsupply) from=$&first to=$&tend > /dev/null
meas tran charge_legs integ i(vlegs) from=$&first to=$&tend > /dev/null

let din_pu_rise_ps = 1e12*rise_pu/count_rise
let din_pu_fall_ps = 1e12*fall_pu/count_fall
let din_pd_rise_ps = 1e12*rise_pd/count_fall
let din_pd_fall_ps = 1e12*fall_pd/count_rise
let pu_pd_skew_ps = abs(din_pu_rise_ps - din_pd_rise_ps)
if abs(din_pu_fall_ps - din_pd_fall_ps) gt pu_pd_skew_ps
  let pu_pd_skew_ps = abs(din_pu_fall_ps - din_pd_fall_ps)
end
let nonoverlap_ps = 1e12*gap
let a_b_skew_ps = 1e12*worst_ab
let predriver_pj = -1e12*charge_pre*2*vth/nbits
let energy_pj = -1e12*(charge_pre + charge_legs)*2*vth/nbits
print din_pu_rise_ps din_pu_fall_ps din_pd_rise_ps din_pd_fall_ps pu_pd_skew_ps
print nonoverlap_ps a_b_skew_ps mode_errors predriver_pj energy_pj
.endc

.end
