des4 word pairing after reset releases at eight strobe phases and on an idle strobe

.param release=500p start=250p receiver_offset=0

* supplies, ramped so that every latch starts from a plain operating point
vdd vdd 0 pwl(0 0 100p {vdd})
vterm pad_top 0 {vddq}

* strobe pads, 300 mV below vddq when pulled low, both at vddq until start
vpad_c pad_top pad_c_src pulse(0 0.3 {start-9p} 18p 18p 107p 250p)
vpad_t pad_top pad_t_src pulse(0 0.3 {start+116p} 18p 18p 107p 250p)
rpad_t pad_t_src dqs_t 200
rpad_c pad_c_src dqs_c 200
xdqs dqs_t dqs_c vdd dqs_out vdd 0 dqs_rx dvt_na_p={receiver_offset}

* stand-in for dqs_dly at its shortest code, strobe_b one inverter later
nsplit_n split dqs_out 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nsplit_p split dqs_out vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
neven_n strobe split 0 0 nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)}
neven_p strobe split vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)}
ndelay_n delay split 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
ndelay_p delay split vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nodd_n strobe_b delay 0 0 nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)}
nodd_p strobe_b delay vdd vdd pmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)}

* reset
vrst rst_src 0 pwl(0 0 {release-9p} 0 {release+9p} {vdd})
rrst rst_src rst_b 200

* 8 Gb/s data, 100 mV differential around 0.45 V, centred on the strobe 35 ps after the pads
* The even and odd bits each follow the 16-bit de Bruijn sequence 0000100110101111, the odd ones seven bits ahead.
vcm cm 0 0.45
vdp inp_src cm pwl(
+ 0p -50m 338.5p -50m 356.5p 50m 463.5p 50m 481.5p -50m 588.5p -50m
+ 606.5p 50m 713.5p 50m 731.5p -50m 1088.5p -50m 1106.5p 50m 1338.5p 50m
+ 1356.5p -50m 1588.5p -50m 1606.5p 50m 1713.5p 50m 1731.5p -50m 1838.5p -50m
+ 1856.5p 50m 2463.5p 50m 2481.5p -50m 2713.5p -50m 2731.5p 50m 2838.5p 50m
+ 2856.5p -50m 3213.5p -50m 3231.5p 50m 3338.5p 50m 3356.5p -50m 3463.5p -50m
+ 3481.5p 50m 3838.5p 50m 3856.5p -50m 3963.5p -50m 3981.5p 50m 4088.5p 50m
+ 4106.5p -50m 4338.5p -50m 4356.5p 50m)
vdn cm inn_src pwl(
+ 0p -50m 338.5p -50m 356.5p 50m 463.5p 50m 481.5p -50m 588.5p -50m
+ 606.5p 50m 713.5p 50m 731.5p -50m 1088.5p -50m 1106.5p 50m 1338.5p 50m
+ 1356.5p -50m 1588.5p -50m 1606.5p 50m 1713.5p 50m 1731.5p -50m 1838.5p -50m
+ 1856.5p 50m 2463.5p 50m 2481.5p -50m 2713.5p -50m 2731.5p 50m 2838.5p 50m
+ 2856.5p -50m 3213.5p -50m 3231.5p 50m 3338.5p 50m 3356.5p -50m 3463.5p -50m
+ 3481.5p 50m 3838.5p 50m 3856.5p -50m 3963.5p -50m 3981.5p 50m 4088.5p 50m
+ 4106.5p -50m 4338.5p -50m 4356.5p 50m)
rinp inp_src inp 1k
rinn inn_src inn 1k

* slice
xslice_even inp inn strobe q_even q_even_b vdd 0 slicer
xslice_odd inp inn strobe_b q_odd q_odd_b vdd 0 slicer
xdes_even strobe q_even rst_b rclk rclk even0 even1 even2 even3 vdd 0 des4
xdes_odd strobe_b q_odd 0 rclk wck_odd odd0 odd1 odd2 odd3 vdd 0 des4

* logic inputs on the outputs
nlrclk_n rclk_b rclk 0 0 nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nlrclk_p rclk_b rclk vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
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
* place of every 4-bit word in the sequence
compose db values 0 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1
let position = vector(16)
let j = 0
while j lt 16
  let code = 8*db[j] + 4*db[(j + 1) % 16] + 2*db[(j + 2) % 16] + db[(j + 3) % 16]
  let position[code] = j
  let j = j + 1
end

* eight releases 31.25 ps apart, then two while the strobe is idle
* The idle runs plant 36 mV of offset in dqs_rx with either sign, so that its
* output rests high in one and low in the other.
compose releases values 500p 531.25p 562.5p 593.75p 625p 656.25p 687.5p 718.75p 250p 250p
compose starts values 250p 250p 250p 250p 250p 250p 250p 250p 500p 500p
* compose takes no negative value, so the last offset is set on its own line.
compose offsets values 0 0 0 0 0 0 0 0 36m 36m
let offsets[9] = -36m
let runs = length(releases)
let reference = 0
let changes = 0
let run = 0
while run lt runs
  let release = releases[run]
  let start = starts[run]
  let receiver_offset = offsets[run]
  alterparam release = $&release
  alterparam start = $&start
  alterparam receiver_offset = $&receiver_offset
  reset

* The step may grow to 5 ps, which moves edges by up to 3.3 ps against a 2 ps step.
* A pairing change moves the words by whole bits of 125 ps.
  tran 2p 3.7n 0 5p
  linearize v(rclk) v(even0) v(even1) v(even2) v(even3) v(odd0) v(odd1) v(odd2) v(odd3) v(vdd)
  let last = length(time) - 1
  if time[last] lt 3.7n - 1p
    echo des4_reset bench: transient ended early
    quit 1
  end

* word pairs at the second and third rise of rclk after the release
* The pair at the first rise was loaded before the divider started.
  let half = 0.5*v(vdd)[last]
  let clock = v(rclk) gt half
  let even = 8*(v(even0) gt half) + 4*(v(even1) gt half) + 2*(v(even2) gt half) + (v(even3) gt half)
  let odd = 8*(v(odd0) gt half) + 4*(v(odd1) gt half) + 2*(v(odd2) gt half) + (v(odd3) gt half)
  let even_at = vector(2)
  let odd_at = vector(2)
  let found = -1
  let i = floor(release/(time[1] - time[0]))
  while (i lt last) and (found lt 2)
    if clock[i + 1] and not clock[i]
      if found ge 0
        let code = even[i]
        let even_at[found] = position[code]
        let code = odd[i]
        let odd_at[found] = position[code]
      end
      let found = found + 1
    end
    let i = i + 1
  end

* UI of the first odd bit against the first even bit, 99 where the words do not follow the sequence
  let offset = 99
  if found eq 2
    if (even_at[1] eq (even_at[0] + 4) % 16) and (odd_at[1] eq (odd_at[0] + 4) % 16)
      let offset = 2*((odd_at[0] - even_at[0] - 7 + 32) % 16) + 1
      if offset gt 16
        let offset = offset - 32
      end
    end
  end
  echo release at $&release s, strobe from $&start s, receiver offset $&receiver_offset V: odd word starts $&offset UI from the even word
  set offset = "$&offset"
  setplot const
  destroy all

  let offset = $offset
  if run eq 0
    let reference = offset
  end
  if (offset ne reference) or (offset eq 99)
    let changes = changes + 1
  end
  let run = run + 1
end

echo "releases = $&runs"
echo "odd_offset_ui = $&reference"
echo "pairing_changes = $&changes"
.endc

.end
