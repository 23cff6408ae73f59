des4 pair with both slicers, word errors

* supplies, ramped so that every latch starts from a plain operating point
vdd vdd 0 pwl(0 0 100p {vdd})
vdes vdd_des 0 pwl(0 0 100p {vdd})

* strobe at 4 GHz and its complement, first even edge centred at 250 ps
vstrobe strobe_src 0 pulse(0 {vdd} 241p 18p 18p 107p 250p)
vstrobe_b strobe_b_src 0 pulse({vdd} 0 241p 18p 18p 107p 250p)
rstrobe strobe_src strobe 200
rstrobe_b strobe_b_src strobe_b 200

* reset released between two strobe edges
vrst rst_src 0 pwl(0 0 591p 0 609p {vdd})
rrst rst_src rst_b 200

* 8 Gb/s data, 100 mV differential around 0.45 V
* The even and odd bits each follow the 16-bit de Bruijn sequence 0000100110101111, the odd ones seven bits ahead.
vcm cm 0 0.45
vdp inp_src cm pwl(
+ 0p -50m 303.5p -50m 321.5p 50m 428.5p 50m 446.5p -50m 553.5p -50m
+ 571.5p 50m 678.5p 50m 696.5p -50m 1053.5p -50m 1071.5p 50m 1303.5p 50m
+ 1321.5p -50m 1553.5p -50m 1571.5p 50m 1678.5p 50m 1696.5p -50m 1803.5p -50m
+ 1821.5p 50m 2428.5p 50m 2446.5p -50m 2678.5p -50m 2696.5p 50m 2803.5p 50m
+ 2821.5p -50m 3178.5p -50m 3196.5p 50m 3303.5p 50m 3321.5p -50m 3428.5p -50m
+ 3446.5p 50m 3803.5p 50m 3821.5p -50m 3928.5p -50m 3946.5p 50m 4053.5p 50m
+ 4071.5p -50m 4303.5p -50m 4321.5p 50m 4428.5p 50m 4446.5p -50m 4553.5p -50m
+ 4571.5p 50m 4678.5p 50m 4696.5p -50m 5053.5p -50m 5071.5p 50m 5303.5p 50m
+ 5321.5p -50m 5553.5p -50m 5571.5p 50m 5678.5p 50m 5696.5p -50m 5803.5p -50m
+ 5821.5p 50m 6428.5p 50m 6446.5p -50m 6678.5p -50m 6696.5p 50m 6803.5p 50m
+ 6821.5p -50m 7178.5p -50m 7196.5p 50m 7303.5p 50m 7321.5p -50m 7428.5p -50m
+ 7446.5p 50m 7803.5p 50m 7821.5p -50m 7928.5p -50m 7946.5p 50m 8053.5p 50m
+ 8071.5p -50m)
vdn cm inn_src pwl(
+ 0p -50m 303.5p -50m 321.5p 50m 428.5p 50m 446.5p -50m 553.5p -50m
+ 571.5p 50m 678.5p 50m 696.5p -50m 1053.5p -50m 1071.5p 50m 1303.5p 50m
+ 1321.5p -50m 1553.5p -50m 1571.5p 50m 1678.5p 50m 1696.5p -50m 1803.5p -50m
+ 1821.5p 50m 2428.5p 50m 2446.5p -50m 2678.5p -50m 2696.5p 50m 2803.5p 50m
+ 2821.5p -50m 3178.5p -50m 3196.5p 50m 3303.5p 50m 3321.5p -50m 3428.5p -50m
+ 3446.5p 50m 3803.5p 50m 3821.5p -50m 3928.5p -50m 3946.5p 50m 4053.5p 50m
+ 4071.5p -50m 4303.5p -50m 4321.5p 50m 4428.5p 50m 4446.5p -50m 4553.5p -50m
+ 4571.5p 50m 4678.5p 50m 4696.5p -50m 5053.5p -50m 5071.5p 50m 5303.5p 50m
+ 5321.5p -50m 5553.5p -50m 5571.5p 50m 5678.5p 50m 5696.5p -50m 5803.5p -50m
+ 5821.5p 50m 6428.5p 50m 6446.5p -50m 6678.5p -50m 6696.5p 50m 6803.5p 50m
+ 6821.5p -50m 7178.5p -50m 7196.5p 50m 7303.5p 50m 7321.5p -50m 7428.5p -50m
+ 7446.5p 50m 7803.5p 50m 7821.5p -50m 7928.5p -50m 7946.5p 50m 8053.5p 50m
+ 8071.5p -50m)
rinp inp_src inp 1k
rinn inn_src inn 1k

* slice
xslice_even inp inn strobe q_even q_even_b vdd 0 slicer
xslice_odd inp inn strobe_b q_odd q_odd_b vdd 0 slicer
xdes_even strobe q_even rst_b rclk rclk even0 even1 even2 even3 vdd_des 0 des4
xdes_odd strobe_b q_odd 0 rclk wck_odd odd0 odd1 odd2 odd3 vdd_des 0 des4

* logic inputs on the outputs
nlr_n rclk_b rclk 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlr_p rclk_b rclk vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nleven0_n even0_b even0 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nleven0_p even0_b even0 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nleven1_n even1_b even1 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nleven1_p even1_b even1 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nleven2_n even2_b even2 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nleven2_p even2_b even2 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nleven3_n even3_b even3 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nleven3_p even3_b even3 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlodd0_n odd0_b odd0 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlodd0_p odd0_b odd0 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlodd1_n odd1_b odd1 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlodd1_p odd1_b odd1 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlodd2_n odd2_b odd2 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlodd2_p odd2_b odd2 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlodd3_n odd3_b odd3 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlodd3_p odd3_b odd3 vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}

.control
* steps of up to 3 ps give the figures of a 1 ps step, read on a 1 ps grid
tran 1p 8.2n 0 3p
linearize v(rclk) v(even0) v(even1) v(even2) v(even3) v(odd0) v(odd1) v(odd2) v(odd3) v(vdd_des) vdes#branch v(xdes_even.ck) v(xdes_odd.ck) v(xdes_even.data) v(xdes_odd.data)

compose db values 0 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1
let period = 250p
let first = 250p
let step = time[1] - time[0]
let last = length(time) - 1
let half = 0.5 * v(vdd_des)[last]
if time[last] lt 8.2n - 1p
  echo des4 bench: transient ended early
  quit 1
end
let clock = v(rclk) gt half
let even = 8*(v(even0) gt half) + 4*(v(even1) gt half) + 2*(v(even2) gt half) + (v(even3) gt half)
let odd = 8*(v(odd0) gt half) + 4*(v(odd1) gt half) + 2*(v(odd2) gt half) + (v(odd3) gt half)
let ck_even = v(xdes_even.ck) gt half
let ck_odd = v(xdes_odd.ck) gt half
let data_even = v(xdes_even.data) gt half
let data_odd = v(xdes_odd.data) gt half

* walk the edges after the first rise of rclk
* With wck rising after even edge W, the word pair read at the next fall of rclk
* holds the even decisions of edges W-6 to W-3 and the odd ones of W-6.5 to W-3.5.
* The pair read after the first rise was loaded before the divider started, so it is skipped.
let words = 0
let errors = 0
let rises = 0
let risen = 0
let rclk_edge = 0
let word_change = 0
let even_rise = 0
let odd_rise = 0
let even_data = 0
let odd_data = 0
let wck_setup = 1n
let word_clearance = 1n
let din_setup = 1n
let din_hold = 1n
let i = floor(first/step)
while i lt last
  let now = time[i + 1]
  if clock[i] ne clock[i + 1]
    if risen
      if now - word_change lt word_clearance
        let word_clearance = now - word_change
      end
    end
    if clock[i + 1]
      let rises = rises + 1
      let risen = 1
    else
      if rises ge 2
        let edge = floor((time[i] - first)/period) - 2 + 64
        let even_expected = 8*db[(edge - 6) % 16] + 4*db[(edge - 5) % 16] + 2*db[(edge - 4) % 16] + db[(edge - 3) % 16]
        let odd_expected = 8*db[edge % 16] + 4*db[(edge + 1) % 16] + 2*db[(edge + 2) % 16] + db[(edge + 3) % 16]
        if even[i] ne even_expected
          let errors = errors + 1
        else
          if odd[i] ne odd_expected
            let errors = errors + 1
          end
        end
        let words = words + 1
      end
    end
    let rclk_edge = now
  end
  if risen
    if (even[i] ne even[i + 1]) or (odd[i] ne odd[i + 1])
      if now - rclk_edge lt word_clearance
        let word_clearance = now - rclk_edge
      end
      let word_change = now
    end
    if data_even[i] ne data_even[i + 1]
      if now - even_rise lt din_hold
        let din_hold = now - even_rise
      end
      let even_data = now
    end
    if data_odd[i] ne data_odd[i + 1]
      if now - odd_rise lt din_hold
        let din_hold = now - odd_rise
      end
      let odd_data = now
    end
    if ck_even[i + 1] and not ck_even[i]
      if (even_data gt even_rise) and (now - even_data lt din_setup)
        let din_setup = now - even_data
      end
      let even_rise = now
    end
    if ck_odd[i + 1] and not ck_odd[i]
      if (rclk_edge gt odd_rise) and (now - rclk_edge lt wck_setup)
        let wck_setup = now - rclk_edge
      end
      if (odd_data gt odd_rise) and (now - odd_data lt din_setup)
        let din_setup = now - odd_data
      end
      let odd_rise = now
    end
  end
  let i = i + 1
end

* energy of both des4 per received bit, over whole words
let energy = integ(-vdes#branch * v(vdd_des))
let from = floor(2n/step)
let to = floor(8n/step)
let energy_pj = 1e12*(energy[to] - energy[from])/48

let bits = 8*words
let wck_setup_ps = 1e12*wck_setup
let word_clearance_ps = 1e12*word_clearance
let din_setup_ps = 1e12*din_setup
let din_hold_ps = 1e12*din_hold
echo "word_pairs = $&words"
echo "bits = $&bits"
echo "word_errors = $&errors"
echo "wck_setup_ps = $&wck_setup_ps"
echo "word_clearance_ps = $&word_clearance_ps"
echo "din_setup_ps = $&din_setup_ps"
echo "din_hold_ps = $&din_hold_ps"
echo "energy_pj = $&energy_pj"
.endc

.end
