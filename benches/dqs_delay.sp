dqs_dly delay against code at both strobe edges

.param lead=60p settle=80p pitch=1u period=250p fine=0 b4=0 b5=0 b6=0

vsupply vdds 0 {vdd}

* strobe pads, 100 mV either side of 0.45 V on each pad behind 200 ohm
vstrobe_cm strobe_cm 0 0.45
vstrobe_t strobe_t_src strobe_cm pulse(-100m 100m {lead} 18p 18p 107p {period})
vstrobe_c strobe_cm strobe_c_src pulse(-100m 100m {lead} 18p 18p 107p {period})
rstrobe_t strobe_t_src dqs_t 200
rstrobe_c strobe_c_src dqs_c 200
venable enable 0 {vdd}
xrx dqs_t dqs_c enable in vdds 0 dqs_rx

* code, c0 to c3 step once a pitch and c4 to c6 hold the coarse rows of a run
vcode0 code0 0 pulse({vdd*fine} {vdd} {lead+pitch-settle} 20p 20p {pitch-20p} {2*pitch})
vcode1 code1 0 pulse({vdd*fine} {vdd} {lead+2*pitch-settle} 20p 20p {2*pitch-20p} {4*pitch})
vcode2 code2 0 pulse({vdd*fine} {vdd} {lead+4*pitch-settle} 20p 20p {4*pitch-20p} {8*pitch})
vcode3 code3 0 pulse({vdd*fine} {vdd} {lead+8*pitch-settle} 20p 20p {8*pitch-20p} {16*pitch})
vcode4 code4 0 {vdd*b4}
vcode5 code5 0 {vdd*b5}
vcode6 code6 0 {vdd*b6}
rcode0 code0 c0 1k
rcode1 code1 c1 1k
rcode2 code2 c2 1k
rcode3 code3 c3 1k
rcode4 code4 c4 1k
rcode5 code5 c5 1k
rcode6 code6 c6 1k

xdly in c0 c1 c2 c3 c4 c5 c6 out outb vdds 0 dqs_dly

* even and odd slicers with the clock inputs of their des4
vslice_p slice_p 0 0.45
vslice_n slice_n 0 0.40
xslice_even slice_p slice_n out q_even q_even_b vdds 0 slicer
xslice_odd slice_p slice_n outb q_odd q_odd_b vdds 0 slicer
ndes_even_n clock_even out 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
ndes_even_p clock_even out vdds vdds pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
ndes_odd_n clock_odd outb 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
ndes_odd_p clock_odd outb vdds vdds pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
cdes_even clock_even 0 {1f*cscale}
cdes_odd clock_odd 0 {1f*cscale}

* The operating point of the long inverter chain does not converge from zero,
* so every tap, foot and latch starts at its level with the strobe low, and
* the receiver output is held low until the operating point is found.
.ic v(in)=0
.nodeset v(xdly.line0)={vdd} v(xdly.line1)=0 v(xdly.line2)={vdd} v(xdly.line3)=0 v(xdly.line4)={vdd}
+ v(xdly.line5)=0 v(xdly.line6)={vdd} v(xdly.line7)=0 v(xdly.line8)={vdd} v(xdly.line9)=0
+ v(xdly.line10)={vdd} v(xdly.line11)=0 v(xdly.line12)={vdd} v(xdly.line13)=0 v(xdly.line14)={vdd}
+ v(xdly.line15)=0 v(xdly.line16)={vdd} v(xdly.line17)=0 v(xdly.line18)={vdd} v(xdly.line19)=0
+ v(xdly.line20)={vdd} v(xdly.line21)=0 v(xdly.line22)={vdd} v(xdly.line23)=0 v(xdly.line24)={vdd}
+ v(xdly.line25)=0 v(xdly.line26)={vdd} v(xdly.line27)=0 v(xdly.line28)={vdd} v(xdly.line29)=0
+ v(xdly.line30)={vdd} v(xdly.line31)=0 v(xdly.line32)={vdd} v(xdly.line33)=0 v(xdly.line34)={vdd}
+ v(xdly.line35)=0 v(xdly.line36)={vdd} v(xdly.line37)=0 v(xdly.line38)={vdd} v(xdly.line39)=0
+ v(xdly.line40)={vdd} v(xdly.line41)=0 v(xdly.line42)={vdd} v(xdly.line43)=0 v(xdly.line44)={vdd}
+ v(xdly.line45)=0 v(xdly.line46)={vdd} v(xdly.line47)=0 v(xdly.line48)={vdd} v(xdly.line49)=0
+ v(xdly.line50)={vdd} v(xdly.line51)=0 v(xdly.line52)={vdd} v(xdly.line53)=0 v(xdly.line54)={vdd}
+ v(xdly.line55)=0 v(xdly.line56)={vdd} v(xdly.line57)=0 v(xdly.line58)={vdd} v(xdly.line59)=0
+ v(xdly.line60)={vdd} v(xdly.line61)=0 v(xdly.line62)={vdd} v(xdly.line63)=0 v(xdly.line64)={vdd}
+ v(xdly.split)=0 v(xdly.true_mid)={vdd} v(xdly.comp_mid)=0 v(out)=0 v(outb)={vdd}
+ v(xdly.xstage1.xload0.foot)=0 v(xdly.xstage1.xload1.foot)=0 v(xdly.xstage2.xload0.foot)={vdd}
+ v(xdly.xstage2.xload1.foot)={vdd} v(xdly.xstage3.xload0.foot)=0 v(xdly.xstage3.xload1.foot)=0
+ v(xdly.xstage4.xload0.foot)={vdd} v(xdly.xstage4.xload1.foot)={vdd} v(xdly.xstage5.xload0.foot)=0
+ v(xdly.xstage5.xload1.foot)=0 v(xdly.xstage6.xload0.foot)={vdd} v(xdly.xstage6.xload1.foot)={vdd}
+ v(xdly.xstage7.xload0.foot)=0 v(xdly.xstage7.xload1.foot)=0 v(xdly.xstage8.xload0.foot)={vdd}
+ v(xdly.xstage8.xload1.foot)={vdd} v(xdly.xstage9.xload0.foot)=0 v(xdly.xstage9.xload1.foot)=0
+ v(xdly.xstage10.xload0.foot)={vdd} v(xdly.xstage10.xload1.foot)={vdd}
+ v(xdly.xstage11.xload0.foot)=0 v(xdly.xstage11.xload1.foot)=0 v(xdly.xstage12.xload0.foot)={vdd}
+ v(xdly.xstage12.xload1.foot)={vdd} v(xdly.xstage13.xload0.foot)=0 v(xdly.xstage13.xload1.foot)=0
+ v(xdly.xstage14.xload0.foot)={vdd} v(xdly.xstage14.xload1.foot)={vdd}
+ v(xdly.xstage15.xload0.foot)=0 v(xdly.xstage15.xload1.foot)=0 v(xdly.xload16.foot)={vdd}
+ v(xdly.xstage17.xload0.foot)=0 v(xdly.xstage17.xload1.foot)=0 v(xdly.xstage18.xload0.foot)={vdd}
+ v(xdly.xstage18.xload1.foot)={vdd} v(xdly.xstage19.xload0.foot)=0 v(xdly.xstage19.xload1.foot)=0
+ v(xdly.xstage20.xload0.foot)={vdd} v(xdly.xstage20.xload1.foot)={vdd}
+ v(xdly.xstage21.xload0.foot)=0 v(xdly.xstage21.xload1.foot)=0 v(xdly.xstage22.xload0.foot)={vdd}
+ v(xdly.xstage22.xload1.foot)={vdd} v(xdly.xstage23.xload0.foot)=0 v(xdly.xstage23.xload1.foot)=0
+ v(xdly.xstage24.xload0.foot)={vdd} v(xdly.xstage24.xload1.foot)={vdd}
+ v(xdly.xstage25.xload0.foot)=0 v(xdly.xstage25.xload1.foot)=0 v(xdly.xstage26.xload0.foot)={vdd}
+ v(xdly.xstage26.xload1.foot)={vdd} v(xdly.xstage27.xload0.foot)=0 v(xdly.xstage27.xload1.foot)=0
+ v(xdly.xstage28.xload0.foot)={vdd} v(xdly.xstage28.xload1.foot)={vdd}
+ v(xdly.xstage29.xload0.foot)=0 v(xdly.xstage29.xload1.foot)=0 v(xdly.xstage30.xload0.foot)={vdd}
+ v(xdly.xstage30.xload1.foot)={vdd} v(xdly.xstage31.xload0.foot)=0 v(xdly.xstage31.xload1.foot)=0
+ v(xdly.xstage32.xload0.foot)={vdd} v(xdly.xstage32.xload1.foot)={vdd}
+ v(xdly.xstage33.xload0.foot)=0 v(xdly.xstage33.xload1.foot)=0 v(xdly.xstage34.xload0.foot)={vdd}
+ v(xdly.xstage34.xload1.foot)={vdd} v(xdly.xstage35.xload0.foot)=0 v(xdly.xstage35.xload1.foot)=0
+ v(xdly.xstage36.xload0.foot)={vdd} v(xdly.xstage36.xload1.foot)={vdd}
+ v(xdly.xstage37.xload0.foot)=0 v(xdly.xstage37.xload1.foot)=0 v(xdly.xstage38.xload0.foot)={vdd}
+ v(xdly.xstage38.xload1.foot)={vdd} v(xdly.xstage39.xload0.foot)=0 v(xdly.xstage39.xload1.foot)=0
+ v(xdly.xstage40.xload0.foot)={vdd} v(xdly.xstage40.xload1.foot)={vdd}
+ v(xdly.xstage41.xload0.foot)=0 v(xdly.xstage41.xload1.foot)=0 v(xdly.xstage42.xload0.foot)={vdd}
+ v(xdly.xstage42.xload1.foot)={vdd} v(xdly.xstage43.xload0.foot)=0 v(xdly.xstage43.xload1.foot)=0
+ v(xdly.xstage44.xload0.foot)={vdd} v(xdly.xstage44.xload1.foot)={vdd}
+ v(xdly.xstage45.xload0.foot)=0 v(xdly.xstage45.xload1.foot)=0 v(xdly.xstage46.xload0.foot)={vdd}
+ v(xdly.xstage46.xload1.foot)={vdd} v(xdly.xstage47.xload0.foot)=0 v(xdly.xstage47.xload1.foot)=0
+ v(xdly.xstage48.xload0.foot)={vdd} v(xdly.xstage48.xload1.foot)={vdd}
+ v(xdly.xstage49.xload0.foot)=0 v(xdly.xstage49.xload1.foot)=0 v(xdly.xstage50.xload0.foot)={vdd}
+ v(xdly.xstage50.xload1.foot)={vdd} v(xdly.xstage51.xload0.foot)=0 v(xdly.xstage51.xload1.foot)=0
+ v(xdly.xstage52.xload0.foot)={vdd} v(xdly.xstage52.xload1.foot)={vdd}
+ v(xdly.xstage53.xload0.foot)=0 v(xdly.xstage53.xload1.foot)=0 v(xdly.xstage54.xload0.foot)={vdd}
+ v(xdly.xstage54.xload1.foot)={vdd} v(xdly.xstage55.xload0.foot)=0 v(xdly.xstage55.xload1.foot)=0
+ v(xdly.xstage56.xload0.foot)={vdd} v(xdly.xstage56.xload1.foot)={vdd}
+ v(xdly.xstage57.xload0.foot)=0 v(xdly.xstage57.xload1.foot)=0 v(xdly.xstage58.xload0.foot)={vdd}
+ v(xdly.xstage58.xload1.foot)={vdd} v(xdly.xstage59.xload0.foot)=0 v(xdly.xstage59.xload1.foot)=0
+ v(xdly.xstage60.xload0.foot)={vdd} v(xdly.xstage60.xload1.foot)={vdd}
+ v(xdly.xstage61.xload0.foot)=0 v(xdly.xstage61.xload1.foot)=0 v(xdly.xstage62.xload0.foot)={vdd}
+ v(xdly.xstage62.xload1.foot)={vdd} v(xdly.xstage63.xload0.foot)=0 v(xdly.xstage63.xload1.foot)=0
+ v(xdly.xstage64.xload0.foot)={vdd} v(xdly.xstage64.xload1.foot)={vdd} v(q_even)={vdd}
+ v(q_even_b)=0 v(q_odd)={vdd} v(q_odd_b)=0

.control
let worst_skew = 0
let worst_duty = 0
let delay_first = 0
let delay_last = 0
let reach = 0
let worst_drift = 0
let rise_one = 0
let fall_one = 0
let time_step = 2p
let bench_errors = 0

* bursts of four strobe cycles at code 0 and 127
foreach code 0 127
  setplot const
  let full = $code/127
  alterparam fine = $&full
  alterparam b4 = $&full
  alterparam b5 = $&full
  alterparam b6 = $&full
  alterparam pitch = 1u
  alterparam period = 250p
  let span = 1.9n*(1 - full) + (1.1n + 2.6*delay_first)*full
  reset
  tran 1p $&span 0 $&time_step
  set plotname = $curplot
  let half = v(vdds)[0]/2
  let pad_r = -1
  let tap_r = -1
  meas tran pad_r when v(dqs_t)=v(dqs_c) rise=1 > /dev/null
  meas tran tap_r when v(xdly.line15)=$&half rise=1 > /dev/null
  foreach pulse 1 4
    setplot $plotname
    let in_r = -1
    let in_f = -1
    let out_r = -1
    let out_f = -1
    let outb_r = -1
    let outb_f = -1
    meas tran in_r when v(in)=$&half rise=$pulse > /dev/null
    meas tran in_f when v(in)=$&half fall=$pulse > /dev/null
    meas tran out_r when v(out)=$&half rise=$pulse > /dev/null
    meas tran out_f when v(out)=$&half fall=$pulse > /dev/null
    meas tran outb_r when v(outb)=$&half rise=$pulse > /dev/null
    meas tran outb_f when v(outb)=$&half fall=$pulse > /dev/null
    let lost = (pad_r lt 0) + (tap_r lt 0) + (in_r lt 0) + (in_f lt 0) + (out_r lt 0) + (out_f lt 0) + (outb_r lt 0) + (outb_f lt 0)
    let skew_now = abs(outb_f - out_r)
    let skew_now = (abs(outb_r - out_f) gt skew_now)*abs(outb_r - out_f) + (abs(outb_r - out_f) le skew_now)*skew_now
    let duty_now = abs((out_f - out_r) - (in_f - in_r))
    let rise_now = out_r - in_r
    let fall_now = out_f - in_f
    let reach_now = tap_r - pad_r
    setplot const
    let code_lost = {$plotname}.lost
    if code_lost gt 0
      echo "Error: edge $pulse at code $code is missing on the pads, tap 15, in, out or outb"
      let bench_errors = bench_errors + 1
    end
    let worst_skew = ({$plotname}.skew_now gt worst_skew)*{$plotname}.skew_now + ({$plotname}.skew_now le worst_skew)*worst_skew
    let worst_duty = ({$plotname}.duty_now gt worst_duty)*{$plotname}.duty_now + ({$plotname}.duty_now le worst_duty)*worst_duty
    if $pulse = 1
      let rise_one = {$plotname}.rise_now
      let fall_one = {$plotname}.fall_now
      let delay_last = (fall_one gt rise_one)*fall_one + (fall_one le rise_one)*rise_one
      let reach = {$plotname}.reach_now
    else
      let drift = abs({$plotname}.rise_now - rise_one)
      let drift = (abs({$plotname}.fall_now - fall_one) gt drift)*abs({$plotname}.fall_now - fall_one) + (abs({$plotname}.fall_now - fall_one) le drift)*drift
      let worst_drift = (drift gt worst_drift)*drift + (drift le worst_drift)*worst_drift
    end
  end
  * The time step scales with the code 0 delay, because a fixed 3 ps step misreads
  * the fast corner steps by up to 1 ps.
  if $code = 0
    let delay_first = delay_last
    let time_step = delay_first/150
    let time_step = (time_step gt 3p)*3p + (time_step le 3p)*time_step
  end
  destroy $plotname
end

* One run for each coarse row, since a load that turns off keeps its charge for nanoseconds.
* The fine loads sit on taps 1 to 15, so the code steps as soon as a pulse has left tap 15
* and the next pulse enters the line, with several pulses in flight.
alterparam fine = 0
foreach row 0 1 2 3 4 5 6 7
  setplot const
  let bit = $row - 2*floor($row/2)
  alterparam b4 = $&bit
  let bit = floor($row/2) - 2*floor($row/4)
  alterparam b5 = $&bit
  let bit = floor($row/4)
  alterparam b6 = $&bit
  let step_pitch = 245p + reach
  let span = 245p + 15*step_pitch + delay_first + (delay_last - delay_first)*(16*$row + 21)/127
  alterparam pitch = $&step_pitch
  alterparam period = $&step_pitch
  reset
  tran 1p $&span 0 $&time_step
  set plotname = $curplot
  let half = v(vdds)[0]/2
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    setplot $plotname
    let tap_f = -1
    meas tran tap_f when v(xdly.line15)=$&half fall=$n > /dev/null
    setplot const
    let tap_last = {$plotname}.tap_f
    if tap_last lt 0
      echo "Error: tap 15 has no falling edge $n in the run of coarse row $row"
      let bench_errors = bench_errors + 1
    end
    if tap_last gt 60p + $n*step_pitch - 90p
      echo "Error: a pulse of coarse row $row was still on the fine taps when the code stepped"
      let bench_errors = bench_errors + 1
    end
  end
  setplot $plotname
  source benches/dqs_delay_measure.spi
  destroy $plotname
end

* figures of both code runs and the sweep, each the worse of the two strobe edges
setplot const
if bench_errors + measure_errors gt 0
  echo "Error: dqs_delay lost edges, so it gives no delay, skew, duty or shift figures"
else
  let worst_skew = (vecmax(code_skew) gt worst_skew)*vecmax(code_skew) + (vecmax(code_skew) le worst_skew)*worst_skew
  let worst_duty = (vecmax(code_duty) gt worst_duty)*vecmax(code_duty) + (vecmax(code_duty) le worst_duty)*worst_duty
  let delay_zero = (fall_ps[0] gt rise_ps[0])*fall_ps[0] + (fall_ps[0] le rise_ps[0])*rise_ps[0]
  let skew_ps = worst_skew*1e12
  let duty_pct = worst_duty/250p*100
  let drift_ps = worst_drift*1e12
  echo "dly0_ps = $&delay_zero"
  echo "skew_ps = $&skew_ps"
  echo "duty_error_pct = $&duty_pct"
  echo "idle_shift_ps = $&drift_ps"
end
rusage time
.endc
.end
