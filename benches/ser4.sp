ser4 bench, 64 bits of PRBS7 at 8 Gb/s

.param vdd=0.7 vddq=0.7 rscale=1 cscale=1

.subckt launch_dff d ck q vdd vss
nmp_cn cn ck vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_cn cn ck vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_cp cp cn vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_cp cp cn vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_d1 md1 d vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_d2 m cp md1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_d2 m cn mn1 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_d1 mn1 d vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_mb mb m vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_mb mb m vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_k1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_k2 m cn mk1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_k2 m cp mk3 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_k1 mk3 mb vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_s1 sd1 m vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_s2 s cn sd1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_s2 s cp sn1 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_s1 sn1 m vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_j1 sk1 qn vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_j2 s cp sk1 vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_j2 s cn sk3 vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_j1 sk3 qn vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_qn qn s vdd vdd pmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmn_qn qn s vss vss nmos_lvt l=20n nfin=1 asej={asd(1)} adej={asd(1)} psej={psd(1)} pdej={psd(1)}
nmp_q q qn vdd vdd pmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
nmn_q q qn vss vss nmos_lvt l=20n nfin=2 asej={asd(2)} adej={asd(2)} psej={psd(2)} pdej={psd(2)}
ccn cn vss {cwire*cscale}
ccp cp vss {cwire*cscale}
cm m vss {cwire*cscale}
cmb mb vss {cwire*cscale}
cs s vss {cwire*cscale}
cqn qn vss {cwire*cscale}
cq q vss {cwire*cscale}
.ends launch_dff

* supplies
vsupply vdd 0 {vdd}
vlogic vlog 0 {vdd}
vio vddq 0 {vddq}

* clock and reset
vck ck_src 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
rck ck_src ck 200
vrst rst_src 0 pwl(0 0 1225p 0 1245p {vdd})
rrst rst_src rst_b 200

* word source, launched by txclk
vword0 word0 0 pwl(0p {vdd} 2100p {vdd} 2120p 0 3100p 0 3120p {vdd} 3600p {vdd} 3620p 0
+ 4100p 0 4120p {vdd} 5600p {vdd} 5620p 0 6100p 0 6120p {vdd} 7600p {vdd} 7620p 0 8600p 0
+ 8620p {vdd})
vword1 word1 0 pwl(0p 0 4100p 0 4120p {vdd} 4600p {vdd} 4620p 0 7100p 0 7120p {vdd}
+ 8100p {vdd} 8120p 0)
vword2 word2 0 pwl(0p 0 2100p 0 2120p {vdd} 2600p {vdd} 2620p 0 3100p 0 3120p {vdd}
+ 4100p {vdd} 4120p 0 5100p 0 5120p {vdd} 6600p {vdd} 6620p 0 7100p 0 7120p {vdd}
+ 7600p {vdd} 7620p 0 8100p 0 8120p {vdd} 8600p {vdd} 8620p 0)
vword3 word3 0 pwl(0p 0 2100p 0 2120p {vdd} 2600p {vdd} 2620p 0 3600p 0 3620p {vdd}
+ 4100p {vdd} 4120p 0 5100p 0 5120p {vdd} 6100p {vdd} 6120p 0 6600p 0 6620p {vdd}
+ 7600p {vdd} 7620p 0 8100p 0 8120p {vdd} 8600p {vdd} 8620p 0 9100p 0 9120p {vdd})
rword0 word0 wd0 200
rword1 word1 wd1 200
rword2 word2 wd2 200
rword3 word3 wd3 200
xlaunch0 wd0 txclk d0 vlog 0 launch_dff
xlaunch1 wd1 txclk d1 vlog 0 launch_dff
xlaunch2 wd2 txclk d2 vlog 0 launch_dff
xlaunch3 wd3 txclk d3 vlog 0 launch_dff

xdut ck rst_b d0 d1 d2 d3 txclk dout vdd 0 ser4

* predriver, its outputs loaded by the inputs of seven legs each way
vwrite wr_en 0 {vddq}
xpredrv dout wr_en 0 pu_a pu_b pd_a pd_b vddq 0 pod_predrv
cpu_a pu_a 0 {0.7f*cscale}
cpd_a pd_a 0 {0.7f*cscale}
cpu_b pu_b 0 {0.28f*cscale}
cpd_b pd_b 0 {0.28f*cscale}

* every step is the cap, so the cap sets the work. against 1 ps, 2 ps moved dcd_ps and
* rise_fall_ps by 0.032 ps at most, and 5 ps moved dcd_ps by 0.14 ps at slow
.tran 1p 11n 0 2p

.control
run
let vth = mean(v(vdd))/2
compose sent values 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1
let nbits = length(sent)
let first = 2860p
let unit = 125p

* ck edges and a first look at dout
let tck = 0*vector(nbits)
let got = 0*vector(nbits)
let n = 0
while n < nbits
  let tfrom = first + n*unit - 50p
  meas tran tedge when v(ck)=$&vth cross=1 from=$&tfrom > /dev/null
  let tck[n] = tedge
  let tlook = tedge + unit/2 + 40p
  meas tran vlook find v(dout) at=$&tlook > /dev/null
  let got[n] = vlook gt vth
  let n = n + 1
end

* delay of every dout edge, by ck phase and edge direction
let delay_sum = 0*vector(4)
let delay_count = 0*vector(4)
let edge = 0*vector(nbits)
let shortest = 1
let longest = 0
let n = 1
while n < nbits
  if got[n] ne got[n-1]
    let tfrom = tck[n-1] + unit/2 + 40p
    let tto = tck[n] + unit/2 + 40p
    meas tran tdout when v(dout)=$&vth cross=1 from=$&tfrom to=$&tto > /dev/null
    let edge[n] = tdout
    let delay = tdout - tck[n]
    let k = 2*(n % 2) + got[n]
    let delay_sum[k] = delay_sum[k] + delay
    let delay_count[k] = delay_count[k] + 1
    if delay lt shortest
      let shortest = delay
    end
    if delay gt longest
      let longest = delay
    end
  end
  let n = n + 1
end
let delay_mean = delay_sum/delay_count
let tpd = mean(delay_mean)

* errors, sampled in the middle of each dout UI
let errors = 0
let n = 0
while n < nbits
  let tlook = tck[n] + tpd + unit/2
  meas tran vlook find v(dout) at=$&tlook > /dev/null
  if (vlook gt vth) ne sent[n]
    let errors = errors + 1
  end
  let n = n + 1
end

* pulse widths an odd number of UI long, by starting phase and direction
let width_sum = 0*vector(4)
let width_count = 0*vector(4)
let last = -1
let n = 1
while n < nbits
  if edge[n] gt 0
    if last ge 0
      let span = n - last
      if span % 2 eq 1
        let k = 2*(last % 2) + got[last]
        let width_sum[k] = width_sum[k] + edge[n] - edge[last] - span*unit
        let width_count[k] = width_count[k] + 1
      end
    end
    let last = n
  end
  let n = n + 1
end
let width_mean = width_sum/width_count

* latencies and energy
let tstart = first - 1500p - 50p
meas tran trelease when v(ck)=$&vth rise=1 from=$&tstart > /dev/null
meas tran ttxclk when v(txclk)=$&vth rise=1 from=$&tstart > /dev/null
let tend = first + nbits*unit
meas tran charge integ i(vsupply) from=$&first to=$&tend > /dev/null

let error_bits = errors
let compared_bits = nbits
let ck_dout_rise_ps = 1e12*(delay_mean[1] + delay_mean[3])/2
let ck_dout_fall_ps = 1e12*(delay_mean[0] + delay_mean[2])/2
let rise_fall_ps = abs(ck_dout_rise_ps - ck_dout_fall_ps)
let delay_spread_ps = 1e12*(longest - shortest)
let dcd_ps = 1e12*abs(width_mean[0] + width_mean[1] - width_mean[2] - width_mean[3])/2
let rst_to_txclk_ps = 1e12*(ttxclk - trelease)
let launch_to_d0_ps = 1e12*(tck[0] + tpd + unit/2 - ttxclk)
let energy_pj = -1e12*charge*mean(v(vdd))/nbits
print error_bits compared_bits ck_dout_rise_ps ck_dout_fall_ps rise_fall_ps delay_spread_ps dcd_ps
print rst_to_txclk_ps launch_to_d0_ps energy_pj
.endc

.end
