*ng_script
* dqs_delay code sweep, sourced after the run of each coarse row (variable row), figures after row 7

set measure_plot = $curplot

* table of the sweep
if $row = 0
  setplot const
  let rise_ps = vector(128)*0
  let fall_ps = vector(128)*0
  let code_skew = vector(128)*0
  let code_duty = vector(128)*0
  let measured = vector(128)*0
  let measure_errors = 0
  set dqs_sweep
end

if $?dqs_sweep
  setplot $measure_plot
  let half = 0
  let half = v(vdds)[0]/2

  * A failed meas keeps the value of the last one, so every edge starts from -1 and a code
  * counts only when all six edges were found in their order.
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    setplot $measure_plot
    let in_r = -1
    let in_f = -1
    let out_r = -1
    let out_f = -1
    let outb_r = -1
    let outb_f = -1
    if half gt 0
      meas tran in_r when v(in)=$&half rise=$n > /dev/null
      meas tran in_f when v(in)=$&half fall=$n > /dev/null
      meas tran out_r when v(out)=$&half rise=$n > /dev/null
      meas tran out_f when v(out)=$&half fall=$n > /dev/null
      meas tran outb_r when v(outb)=$&half rise=$n > /dev/null
      meas tran outb_f when v(outb)=$&half fall=$n > /dev/null
    end
    let lost = (in_r lt 0) + (in_f lt 0) + (out_r lt 0) + (out_f lt 0) + (outb_r lt 0) + (outb_f lt 0)
    let swapped = (in_f le in_r) + (out_f le out_r) + (outb_r le outb_f)
    let skew_now = abs(outb_f - out_r)
    let skew_now = (abs(outb_r - out_f) gt skew_now)*abs(outb_r - out_f) + (abs(outb_r - out_f) le skew_now)*skew_now
    let duty_now = abs((out_f - out_r) - (in_f - in_r))
    let rise_now = (out_r - in_r)*1e12
    let fall_now = (out_f - in_f)*1e12
    setplot const
    let index = 16*$row + $n - 1
    let code_lost = {$measure_plot}.lost
    let code_swapped = {$measure_plot}.swapped
    if code_lost gt 0
      echo "Error: dqs_delay code $&index has no edge $n on in, out or outb in the run of coarse row $row"
      let measure_errors = measure_errors + 1
    else
      if code_swapped gt 0
        echo "Error: dqs_delay code $&index has edges out of order on in, out or outb"
        let measure_errors = measure_errors + 1
      else
        let rise_ps[index] = {$measure_plot}.rise_now
        let fall_ps[index] = {$measure_plot}.fall_now
        let code_skew[index] = {$measure_plot}.skew_now
        let code_duty[index] = {$measure_plot}.duty_now
        let measured[index] = 1
        let rise_now = {$measure_plot}.rise_now
        let fall_now = {$measure_plot}.fall_now
        echo "code $&index rise $&rise_now ps fall $&fall_now ps"
      end
    end
  end

  * figures, each the worse of the two strobe edges
  if $row = 7
    setplot const
    if vecmin(measured) lt 1
      echo "Error: dqs_delay has no delay at some codes, so it gives no range, step or reversals"
      let measure_errors = measure_errors + 1
    else
      let rise_steps = rise_ps[1,127] - rise_ps[0,126]
      let fall_steps = fall_ps[1,127] - fall_ps[0,126]
      let range_min = rise_ps[127] - rise_ps[0]
      let range_min = (fall_ps[127] - fall_ps[0] lt range_min)*(fall_ps[127] - fall_ps[0]) + (fall_ps[127] - fall_ps[0] ge range_min)*range_min
      let step_max = (vecmax(fall_steps) gt vecmax(rise_steps))*vecmax(fall_steps) + (vecmax(fall_steps) le vecmax(rise_steps))*vecmax(rise_steps)
      let backward = mean(rise_steps lt 0)*127 + mean(fall_steps lt 0)*127
      echo "range_ps = $&range_min"
      echo "step_ps = $&step_max"
      echo "reversals = $&backward"
    end
    unset dqs_sweep
  end
else
  echo "Error: dqs_delay coarse row $row was measured before row 0, so it gives no delays"
end
setplot $measure_plot
