slicer decisions at 10 mV, clk-to-q and energy

* supplies, ramped so that every latch starts from a plain operating point
vdd vdd 0 pwl(0 0 100p {vdd})
vslicer vdd_slicer 0 pwl(0 0 100p {vdd})

* 4 GHz strobe, first rising edge centred at 250 ps
vstrobe strobe 0 pulse(0 {vdd} 241p 18p 18p 107p 250p)
rstrobe strobe clk 200
vstrobe_load strobe_load 0 pulse(0 {vdd} 241p 18p 18p 107p 250p)
rstrobe_load strobe_load clk_load 200

* inputs from rx_amp, 10 mV differential, common mode 0.45 V then 0.55 V
vcm cm 0 pwl(0 0.45 4116p 0.45 4134p 0.55)
vdp inp_src cm pwl(
+ 0p 5m 366p 5m 384p -5m 616p -5m 634p 5m 1116p 5m
+ 1134p -5m 1616p -5m 1634p 5m 1866p 5m 1884p -5m 2616p -5m
+ 2634p 5m 3366p 5m 3384p -5m 3616p -5m 3634p 5m 3866p 5m
+ 3884p -5m 4366p -5m 4384p 5m 4616p 5m 4634p -5m 5116p -5m
+ 5134p 5m 5616p 5m 5634p -5m 5866p -5m 5884p 5m 6616p 5m
+ 6634p -5m 7366p -5m 7384p 5m 7616p 5m 7634p -5m 7866p -5m
+ 7884p 5m)
vdn cm inn_src pwl(
+ 0p 5m 366p 5m 384p -5m 616p -5m 634p 5m 1116p 5m
+ 1134p -5m 1616p -5m 1634p 5m 1866p 5m 1884p -5m 2616p -5m
+ 2634p 5m 3366p 5m 3384p -5m 3616p -5m 3634p 5m 3866p 5m
+ 3884p -5m 4366p -5m 4384p 5m 4616p 5m 4634p -5m 5116p -5m
+ 5134p 5m 5616p 5m 5634p -5m 5866p -5m 5884p 5m 6616p 5m
+ 6634p -5m 7366p -5m 7384p 5m 7616p 5m 7634p -5m 7866p -5m
+ 7884p 5m)
rinp inp_src inp 1k
rinn inn_src inn 1k

xslicer inp inn clk q qb vdd_slicer 0 slicer

* next stage, on a strobe of its own so that vstrobe charges only the slicer clock
xload clk_load q 0 0 wck_load word0 word1 word2 word3 vdd 0 des4

.control
* steps of up to 0.75 ps keep clk-to-q within 0.01 ps of a 0.5 ps step, read on a 0.5 ps grid
tran 0.5p 8.25n 0 0.75p
linearize v(clk) v(q) v(vdd_slicer) vslicer#branch v(strobe) vstrobe#branch

compose bits values 1 0 1 1 0 0 1 0 0 0 1 1 1 0 1 0 0 1 0 0 1 1 0 1 1 1 0 0 0 1 0 1
let count = length(bits)
let period = 250p
let first = 250p
let step = time[1] - time[0]
let last = length(time) - 1
let half = 0.5 * v(vdd_slicer)[last]
if time[last] lt first + count*period - 1p
  echo slicer bench: transient ended early
  quit 1
end

* decisions and clk-to-q
let errors = 0
let worst = 0
let k = 0
while k lt count
  let edge = first + k*period
  let at = floor((edge + 200p)/step)
  let seen = v(q)[at] gt half
  if seen ne bits[k]
    let errors = errors + 1
  end
  if k gt 0
    if bits[k] ne bits[k - 1]
      let i = floor((edge - 40p)/step)
      while v(clk)[i + 1] lt half
        let i = i + 1
      end
      let strobe_time = time[i] + step*(half - v(clk)[i])/(v(clk)[i + 1] - v(clk)[i])
      let j = i
      while (v(q)[j + 1] gt half) ne bits[k]
        let j = j + 1
        if j gt i + 0.8*period/step
          break
        end
      end
      let crossing = time[j] + step*(half - v(q)[j])/(v(q)[j + 1] - v(q)[j])
      if crossing - strobe_time gt worst
        let worst = crossing - strobe_time
      end
    end
  end
  let k = k + 1
end

* energy over whole cycles, precharge and decision each
let energy = integ(-vslicer#branch * v(vdd_slicer))
let from = floor((first - period/2)/step)
let to = floor((first - period/2 + count*period)/step)
let per_decision = (energy[to] - energy[from])/count
* a cmos strobe buffer draws from its supply all the charge that flows into clk
let into_clk = -vstrobe#branch
let strobe_charge = integ(into_clk * (into_clk gt 0))
let clock_per_decision = half*2*(strobe_charge[to] - strobe_charge[from])/count

let clk_to_q_ps = worst*1e12
let energy_pj = per_decision*1e12
let clock_energy_pj = clock_per_decision*1e12
echo "decisions = $&count"
echo "decision_errors = $&errors"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "energy_pj = $&energy_pj"
echo "clock_energy_pj = $&clock_energy_pj"
.endc

.end
