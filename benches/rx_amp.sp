rx_amp gain, bandwidth, common mode, power and delay

* supplies
vdd vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}
ven en 0 {vdd}

* vrefdq and a prbs7 pattern of +-100 mV at 8 Gb/s, each behind 200 ohm
* The pattern starts at 0 V so that the operating point of the ac runs sits
* at vref on both inputs.
.param vref=0.48
vref vref_src 0 {vref}
vdata data_src vref_src dc 0 ac 1 pwl(
+ 0p 0m 60p 0m 78p -100m 716p -100m 734p 100m 966p 100m 984p -100m 1466p -100m
+ 1484p 100m 1591p 100m 1609p -100m 1716p -100m 1734p 100m 1841p 100m 1859p -100m
+ 2216p -100m 2234p 100m 2716p 100m 2734p -100m 2966p -100m 2984p 100m 3091p 100m
+ 3109p -100m 3466p -100m 3484p 100m 3591p 100m 3609p -100m 3716p -100m
+ 3734p 100m 3966p 100m 3984p -100m 4216p -100m 4234p 100m 4591p 100m 4609p -100m
+ 4716p -100m 4734p 100m 4841p 100m 4859p -100m 4966p -100m 4984p 100m)
rdata data_src inp 200
rvref vref_src inn 200

xamp inp inn en outp outn vdd 0 rx_amp

* the two slicers of the slice, strobed mid-eye on opposite edges
vstrobe strobe_src 0 pulse(0 {vdd} 181p 18p 18p 107p 250p)
vstrobe_b strobe_b_src 0 pulse({vdd} 0 181p 18p 18p 107p 250p)
rstrobe strobe_src strobe 200
rstrobe_b strobe_b_src strobe_b 200
xslice_even outp outn strobe q_even q_even_b vdd_slicer 0 slicer
xslice_odd outp outn strobe_b q_odd q_odd_b vdd_slicer 0 slicer

.control
* gain, bandwidth and output common mode at both vref ends and the middle
compose levels values 0.28 0.48 0.75
let k = 0
foreach side low mid high
  let level = levels[k]
  alterparam vref = $&level
  reset
  op
  let cm = (v(outp) + v(outn))/2
  echo cm_{$side}_v = $&cm
  if k eq 1
    let power = -i(vdd)*v(vdd)*1e6
    let energy = power/8e3
    echo power_uw = $&power
    echo energy_pj = $&energy
  end
  ac dec 40 100meg 100g
  let gain = vm(outp, outn)/vm(inp, inn)
  let flat = gain[0]
  meas ac bw when gain=flat/sqrt(2) fall=1 > /dev/null
  let bw_ghz = bw/1e9
  echo gain_$side = $&flat
  echo bw_{$side}_ghz = $&bw_ghz
  let k = k + 1
end

* delay of every data edge at vref 0.48 V
alterparam vref = 0.48
reset
tran 0.5p 5.2n 0 0.5p
let last = length(time) - 1
if time[last] lt 5.2n - 1p
  echo rx_amp bench: transient ended early
  quit 1
end
let edges = 19
let total = 0
let shortest = 1
let longest = 0
let k = 1
while k le edges
  meas tran t_in when v(inp)=v(inn) td=0.2n cross=$&k > /dev/null
  meas tran t_out when v(outp)=v(outn) td=$&t_in cross=1 > /dev/null
  let delay = t_out - t_in
  let total = total + delay
  if delay lt shortest
    let shortest = delay
  end
  if delay gt longest
    let longest = delay
  end
  let k = k + 1
end
let delay_ps = total/edges*1e12
let delay_min_ps = shortest*1e12
let delay_max_ps = longest*1e12
echo delay_ps = $&delay_ps
echo delay_min_ps = $&delay_min_ps
echo delay_max_ps = $&delay_max_ps
.endc
.end
