dqs_rx against rx_amp, delay skew, duty cycle and the idle strobe

* supplies
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vidle vdds_idle 0 {vdd}
vslicer vdd_slicer 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 {vdd}
vterm vddq 0 {vddq}

* one 4 GHz edge pattern of +-100 mV on every pad, each behind 200 ohm
* dq swings against vref, and dqs_t and dqs_c swing against each other, so
* the strobe sees +-200 mV and the data +-100 mV, as at the pads of a read.
.param cm=0.45
vcm cm 0 {cm}
vedge edge cm pulse(-100m 100m 491p 18p 18p 107p 250p)
vedge_b cm edge_b pulse(-100m 100m 491p 18p 18p 107p 250p)
rdq edge dq 200
rvref cm vref 200
rdqs_t edge dqs_t 200
rdqs_c edge_b dqs_c 200

* data path with both slicers
xamp dq vref en outp outn vdd 0 rx_amp
vstrobe strobe_src 0 pulse(0 {vdd} 566p 18p 18p 107p 250p)
vstrobe_b strobe_b_src 0 pulse({vdd} 0 566p 18p 18p 107p 250p)
rstrobe strobe_src strobe 200
rstrobe_b strobe_b_src strobe_b 200
xslice_even outp outn strobe q_even q_even_b vdd_slicer 0 slicer
xslice_odd outp outn strobe_b q_odd q_odd_b vdd_slicer 0 slicer

* strobe path loaded with a copy of the first inverter of dqs_dly
* The whole line is left out because its operating point needs a nodeset on
* every tap, and only its first stage loads dqs_rx.
xdqs dqs_t dqs_c en out vdds 0 dqs_rx
nload_p out_b out vdd_load vdd_load pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)}
nload_n out_b out 0 0 nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)}

* idle strobe, both pads held at vddq by 60 ohm termination
ridle_t vddq idle_t 60
ridle_c vddq idle_c 60
xidle idle_t idle_c en idle_out vdds_idle 0 dqs_rx
nidle_p idle_out_b idle_out vdd_load vdd_load pmos_lvt l=20n nfin=5 asej={asd(5)} adej={asd(5)} psej={psd(5)} pdej={psd(5)}
nidle_n idle_out_b idle_out 0 0 nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)}

.control
* strobe crossing at both ends of its common-mode range
compose levels values 0.45 0.55
let k = 0
foreach side low high
  let level = levels[k]
  alterparam cm = $&level
  reset
  tran 0.25p 2.1n 0 0.25p
  let last = length(time) - 1
  if time[last] lt 2.1n - 1p
    echo dqs_rx bench: transient ended early
    quit 1
  end
  let half = v(vdds)[last]/2

* delays over four rising and four falling edges after the first
  let data = 0
  let strobe = 0
  let n = 2
  while n le 5
    meas tran edge_up when v(dq)=v(vref) rise=$&n > /dev/null
    meas tran dq_up when v(outp)=v(outn) td=$&edge_up cross=1 > /dev/null
    meas tran dqs_up when v(out)=$&half td=$&edge_up rise=1 > /dev/null
    meas tran edge_down when v(dq)=v(vref) fall=$&n > /dev/null
    meas tran dq_down when v(outp)=v(outn) td=$&edge_down cross=1 > /dev/null
    meas tran dqs_down when v(out)=$&half td=$&edge_down fall=1 > /dev/null
    let data = data + dq_up - edge_up + dq_down - edge_down
    let strobe = strobe + dqs_up - edge_up + dqs_down - edge_down
    let n = n + 1
  end
  let dq_delay_ps = data/8*1e12
  let dqs_delay_ps = strobe/8*1e12
  let dqs_rx_skew_ps = abs(dqs_delay_ps - dq_delay_ps)

* duty cycle over two strobe periods, and the strobe path power
  meas tran first_up when v(out)=$&half rise=3 > /dev/null
  meas tran first_down when v(out)=$&half td=$&first_up fall=1 > /dev/null
  meas tran second_up when v(out)=$&half rise=4 > /dev/null
  meas tran second_down when v(out)=$&half td=$&second_up fall=1 > /dev/null
  meas tran third_up when v(out)=$&half rise=5 > /dev/null
  let high = first_down - first_up + second_down - second_up
  let dqs_rx_duty_pct = 100*high/(third_up - first_up)
  let dqs_rx_duty_error_pct = abs(dqs_rx_duty_pct - 50)
  meas tran supply avg i(vdds) from=$&first_up to=$&third_up > /dev/null
  let dqs_rx_power_uw = -supply*v(vdds)[last]*1e6

  echo dq_delay_ps = $&dq_delay_ps
  echo dqs_delay_ps = $&dqs_delay_ps
  echo dqs_rx_skew_ps = $&dqs_rx_skew_ps
  echo dqs_rx_duty_pct = $&dqs_rx_duty_pct
  echo dqs_rx_duty_error_pct = $&dqs_rx_duty_error_pct
  echo dqs_rx_power_uw = $&dqs_rx_power_uw
  if k eq 0
    let idle_out_v = v(idle_out)[last]
    echo idle_out_v = $&idle_out_v
  end
  let k = k + 1
end
.endc
.end
