pod_leg_pu and pod_leg_pd resistance over the trim code, linearity and pad edge

vsupply vddq 0 {vddq}

* trim codes, set from the control loop
vpu0 puc0 0 0
vpu1 puc1 0 0
vpu2 puc2 0 0
vpu3 puc3 0 0
vpu4 puc4 0 0
vpd0 pdc0 0 0
vpd1 pdc1 0 0
vpd2 pdc2 0 0
vpd3 pdc3 0 0
vpd4 pdc4 0 0

* single legs with the pad held
xpu_dc vddq puc0 puc1 puc2 puc3 puc4 pad_pu vddq 0 pod_leg_pu
xpd_dc vddq pdc0 pdc1 pdc2 pdc3 pdc4 pad_pd vddq 0 pod_leg_pd
vpad_pu pad_pu 0 {vddq/2}
vpad_pd pad_pd 0 {vddq/2}

* complementary data with 18 ps edges behind 200 ohm
vdata_t data_t 0 pwl(0 0 300p 0 318p {vddq} 800p {vddq} 818p 0)
vdata_c data_c 0 pwl(0 {vddq} 300p {vddq} 318p 0 800p 0 818p {vddq})
rdata_t data_t in_t 200
rdata_c data_c in_c 200

* predriver stand-in, with one output for five legs, one for two and one for the probe leg
npre_t_n pre_t in_t 0 0 nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
npre_t_p pre_t in_t vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
npre_c_n pre_c in_c 0 0 nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
npre_c_p pre_c in_c vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
npu_a_n pu_a pre_t 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
npu_a_p pu_a pre_t vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
npu_b_n pu_b pre_t 0 0 nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
npu_b_p pu_b pre_t vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
npd_a_n pd_a pre_c 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
npd_a_p pd_a pre_c vddq vddq pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
npd_b_n pd_b pre_c 0 0 nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
npd_b_p pd_b pre_c vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
npu_probe_n pu_probe pre_t 0 0 nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
npu_probe_p pu_probe pre_t vddq vddq pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
cin_t in_t 0 {cwire*cscale}
cin_c in_c 0 {cwire*cscale}
cpre_t pre_t 0 {cwire*cscale}
cpre_c pre_c 0 {cwire*cscale}
cpu_a pu_a 0 {cwire*cscale}
cpu_b pu_b 0 {cwire*cscale}
cpd_a pd_a 0 {cwire*cscale}
cpd_b pd_b 0 {cwire*cscale}
cpu_probe pu_probe 0 {cwire*cscale}

* seven pull-up and seven pull-down legs on the pad
vsense_pu pu_a pu_a_sense 0
vsense_pd pd_a pd_a_sense 0
xpu0 pu_a_sense puc0 puc1 puc2 puc3 puc4 pad vddq 0 pod_leg_pu
xpu1 pu_a puc0 puc1 puc2 puc3 puc4 pad vddq 0 pod_leg_pu
xpu2 pu_a puc0 puc1 puc2 puc3 puc4 pad vddq 0 pod_leg_pu
xpu3 pu_a puc0 puc1 puc2 puc3 puc4 pad vddq 0 pod_leg_pu
xpu4 pu_a puc0 puc1 puc2 puc3 puc4 pad vddq 0 pod_leg_pu
xpu5 pu_b puc0 puc1 puc2 puc3 puc4 pad vddq 0 pod_leg_pu
xpu6 pu_b puc0 puc1 puc2 puc3 puc4 pad vddq 0 pod_leg_pu
xpd0 pd_a_sense pdc0 pdc1 pdc2 pdc3 pdc4 pad gates_pd 0 pod_leg_pd
xpd1 pd_a pdc0 pdc1 pdc2 pdc3 pdc4 pad gates_pd 0 pod_leg_pd
xpd2 pd_a pdc0 pdc1 pdc2 pdc3 pdc4 pad gates_pd 0 pod_leg_pd
xpd3 pd_a pdc0 pdc1 pdc2 pdc3 pdc4 pad gates_pd 0 pod_leg_pd
xpd4 pd_a pdc0 pdc1 pdc2 pdc3 pdc4 pad gates_pd 0 pod_leg_pd
xpd5 pd_b pdc0 pdc1 pdc2 pdc3 pdc4 pad gates_pd 0 pod_leg_pd
xpd6 pd_b pdc0 pdc1 pdc2 pdc3 pdc4 pad gates_pd 0 pod_leg_pd

* The pull-down legs take their supply from their own source, which then carries only gate current.
vgates_pd gates_pd 0 {vddq}

* A pull-up leg with its pad on its own supply carries no finger current, so its source measures the gates alone.
xpu_probe pu_probe puc0 puc1 puc2 puc3 puc4 gates_pu gates_pu 0 pod_leg_pu
vgates_pu gates_pu 0 {vddq}

* The pad capacitance and the line belong to the channel model, which follows no corner. The line
* ends at VDDQ/2 so that both edges see the same load.
cpad_load pad 0 200f
rline pad line 40
vline line 0 {vddq/2}

* The 32 operating points each start from zero. KLU and going straight to gmin stepping solve them
* several times faster than the defaults.
.options klu noopiter

.control
* Every operating point opens a new plot, so each result is copied into the constant plot before
* its own plot is destroyed.
setplot const
let target = 240
let pu_r = vector(32)
let pd_r = vector(32)

* resistance at VDDQ/2 for every code
op
let supply = v(vddq)
set last = $curplot
setplot const
let vq = {$last}.supply
destroy $last
let code = 0
while code < 32
  let bit = 0
  while bit < 5
    let level = vq*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vpu$&bit dc = $&level
    alter vpd$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let pu_value = (v(vddq) - v(pad_pu))/i(vpad_pu)
  let pd_value = -v(pad_pd)/i(vpad_pd)
  set last = $curplot
  setplot const
  let pu_r[code] = {$last}.pu_value
  let pd_r[code] = {$last}.pd_value
  destroy $last
  let code = code + 1
end
print pu_r pd_r

* nearest code, the step across the target, the largest step within 10 %
let pu_code = 0
let pd_code = 0
let pu_step_pct = 100
let pd_step_pct = 100
let pu_window_pct = 0
let pd_window_pct = 0
let code = 0
while code < 32
  if abs(pu_r[code] - target) < abs(pu_r[pu_code] - target)
    let pu_code = code
  end
  if abs(pd_r[code] - target) < abs(pd_r[pd_code] - target)
    let pd_code = code
  end
  if code < 31
    let step = 100*(pu_r[code] - pu_r[code + 1])/target
    if pu_r[code] >= target & pu_r[code + 1] < target
      let pu_step_pct = step
    end
    if abs(pu_r[code] - target) <= 0.1*target | abs(pu_r[code + 1] - target) <= 0.1*target
      if step > pu_window_pct
        let pu_window_pct = step
      end
    end
    let step = 100*(pd_r[code] - pd_r[code + 1])/target
    if pd_r[code] >= target & pd_r[code + 1] < target
      let pd_step_pct = step
    end
    if abs(pd_r[code] - target) <= 0.1*target | abs(pd_r[code + 1] - target) <= 0.1*target
      if step > pd_window_pct
        let pd_window_pct = step
      end
    end
  end
  let code = code + 1
end
let pu_r0_ohm = pu_r[0]
let pu_r31_ohm = pu_r[31]
let pd_r0_ohm = pd_r[0]
let pd_r31_ohm = pd_r[31]
let pu_nearest_ohm = pu_r[pu_code]
let pd_nearest_ohm = pd_r[pd_code]
let pu_error_pct = 100*(pu_nearest_ohm - target)/target
let pd_error_pct = 100*(pd_nearest_ohm - target)/target
print pu_r0_ohm pu_r31_ohm pu_code pu_nearest_ohm pu_error_pct pu_step_pct pu_window_pct
print pd_r0_ohm pd_r31_ohm pd_code pd_nearest_ohm pd_error_pct pd_step_pct pd_window_pct

* nearest codes for the rest of the run
let bit = 0
while bit < 5
  let level = vq*(floor(pu_code/2^bit) - 2*floor(pu_code/2^(bit + 1)))
  alter vpu$&bit dc = $&level
  let level = vq*(floor(pd_code/2^bit) - 2*floor(pd_code/2^(bit + 1)))
  alter vpd$&bit dc = $&level
  let bit = bit + 1
end

* linearity with the pad at 250 mV and 600 mV
alter vpad_pu dc = 0.25
alter vpad_pd dc = 0.25
op
let pu_value = (v(vddq) - v(pad_pu))/i(vpad_pu)
let pd_value = -v(pad_pd)/i(vpad_pd)
set last = $curplot
setplot const
let pu_r250_ohm = {$last}.pu_value
let pd_r250_ohm = {$last}.pd_value
destroy $last
alter vpad_pu dc = 0.6
alter vpad_pd dc = 0.6
op
let pu_value = (v(vddq) - v(pad_pu))/i(vpad_pu)
let pd_value = -v(pad_pd)/i(vpad_pd)
set last = $curplot
setplot const
let pu_r600_ohm = {$last}.pu_value
let pd_r600_ohm = {$last}.pd_value
destroy $last
print pu_r250_ohm pu_r600_ohm pd_r250_ohm pd_r600_ohm
let half = vq/2
alter vpad_pu dc = $&half
alter vpad_pd dc = $&half

* seven legs switching the pad
tran 0.5p 1.3n
meas tran pad_low_v avg v(pad) from=200p to=290p
meas tran pad_high_v avg v(pad) from=700p to=790p
let swing = pad_high_v - pad_low_v
let level20 = pad_low_v + 0.2*swing
let level80 = pad_low_v + 0.8*swing
let middle = pad_low_v + 0.5*swing
meas tran edge_rise_s trig v(pad) val=$&level20 rise=1 targ v(pad) val=$&level80 rise=1
meas tran edge_fall_s trig v(pad) val=$&level80 fall=1 targ v(pad) val=$&level20 fall=1
meas tran pu_delay_s trig v(pu_a) val=$&half rise=1 targ v(pad) val=$&middle rise=1
meas tran pd_delay_s trig v(pd_a) val=$&half rise=1 targ v(pad) val=$&middle fall=1
meas tran pu_on_coulombs integ i(vsense_pu) from=250p to=700p
meas tran pd_on_coulombs integ i(vsense_pd) from=750p to=1200p
meas tran pu_gate_coulombs integ i(vgates_pu) from=250p to=1250p
meas tran pd_gate_coulombs integ i(vgates_pd) from=250p to=1250p
let edge_rise_ps = 1e12*edge_rise_s
let edge_fall_ps = 1e12*edge_fall_s
let pu_delay_ps = 1e12*pu_delay_s
let pd_delay_ps = 1e12*pd_delay_s
let pu_on_ff = 1e15*pu_on_coulombs/vq
let pd_on_ff = 1e15*pd_on_coulombs/vq
let gate_energy_pj = -1e12*vq*(7*pu_gate_coulombs + pd_gate_coulombs)/2
print edge_rise_ps edge_fall_ps pu_delay_ps pd_delay_ps pu_on_ff pd_on_ff gate_energy_pj
.endc

.end
