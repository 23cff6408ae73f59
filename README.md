# LODQ

LODQ is the controller-side data slice of an accelerator's DRAM interface. One slice carries one DQ bit and a
differential DQS at 8 Gb/s in DDR4-style pseudo-open-drain (POD) signalling, on ASAP7 low-threshold FinFETs at
VDD = VDDQ = 0.7 V. Every block of the data path is a hand-written SPICE subcircuit, and the lane carries PRBS7 both
ways through the slice's pads, an RLGC channel and a transistor model of the DRAM end.

```
 write  txd[3:0] 2 GHz --> ser4 (ck_i) --> pod_predrv --> 7+7 legs --> DQ pad ====channel==== DRAM, 60 ohm ODT
        1010 ----------> ser4 (ck_q) --> pod_predrv --> 7+7 legs --> DQS_t/DQS_c ==channel== DRAM
 read   DRAM 34 ohm ==channel==> DQ pad + pod_odt --> rx_amp --> slicer (even) --> des4 --> rxd_even[3:0]
                                             vref_dac (vref_boost) --^  slicer (odd) --> des4 --> rxd_odd[3:0], rclk 1 GHz
        DRAM ==channel==> DQS pads + pod_odt --> dqs_rx --> dqs_dly --> strobe, strobe_b to the slicers
 ZQ     zq_cal: replica legs against 240 ohm on the zq pad, zq_cmp plain and swapped
```

## Results

Every figure below comes from the schematics (pre-layout transistor netlists with junction areas and 0.15 fF of wire
load on every local net), simulated in ngspice 45 with the kit's BSIM-CMG models. None comes from the model or from an
extracted layout. They are from `signoff run signoff/lodq.toml` on a clean clone (CI, `.ci/run`), which runs every
bench at the three corners of the specification: typical (tt, 0.700 V, 25 C), slow (ss, 0.665 V, 100 C, resistors +20 %,
capacitors +10 %) and fast (ff, 0.735 V, 0 C, resistors -20 %, capacitors -10 %). Each row names its bench.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| PRBS7 write errors in 127 bits | 0 | 0 | 0 | 0 | lane |
| PRBS7 read errors in 127 bits | 0 | 0 | 0 | 0 | lane |
| Leg error from 240 ohm at VDDQ/2 after ZQ calibration | 10 % | 0.92 % | 0.50 % | 7.24 % | zq |
| The same with 36 mV on either comparator input device | 10 % | 2.01 % | 2.83 % | 2.67 % | zq |
| Read eye height at the DQ pad | 150 mV at slow | 262.9 mV | 219.8 mV | 285.9 mV | lane |
| Read eye width at the DQ pad, at the characterised VrefDQ | 0.6 UI at slow | 0.800 UI | 0.752 UI | 0.784 UI | lane |
| VrefDQ DAC lowest output | 0.42 V | 0.261 V | 0.248 V | 0.275 V | vref_dac |
| VrefDQ DAC highest output | 0.67 V | 0.720 V | 0.684 V | 0.756 V | vref_dac |
| VrefDQ DAC largest step, 0.42 to 0.67 V | 5 mV | 3.82 mV | 3.75 mV | 3.90 mV | vref_dac |
| VrefDQ DAC reversals | 0 | 0 | 0 | 0 | vref_dac |
| Ripple at the selected tap | 1 mV | 0.43 mV | 0.35 mV | 0.43 mV | vref_dac |
| DQS delay range | 125 ps (250 ps at fast) | 449.6 ps | 720.0 ps | 285.5 ps | dqs_delay |
| DQS delay largest step | 8 ps | 4.38 ps | 6.99 ps | 2.94 ps | dqs_delay |
| DQS delay reversals | 0 | 0 | 0 | 0 | dqs_delay |
| Write energy per bit (with termination and one eighth of the strobe path) | 1.2 pJ (0.9 pJ stretch) | 0.467 pJ | | | lane |
| Read energy per bit | 1.2 pJ (0.9 pJ stretch) | 0.536 pJ | | | lane |
| Channel loss at 4 GHz | 4.9 to 5.1 dB | 5.003 dB | | | channel |
| rx_amp gain at Vref 0.28 V and 0.75 V | 4 | 38.6, 25.2 | 21.4, 7.2 | 43.8, 39.6 | rx_amp |
| rx_amp bandwidth at Vref 0.28 V and 0.75 V | 4 GHz | 6.6, 6.9 GHz | 6.0, 7.0 GHz | 8.5, 7.7 GHz | rx_amp |
| Even/odd pairing changes over ten reset releases | 0 | 0 | 0 | 0 | des4_reset |

The offset of input amplifier plus slicer, the IBIS comparison, the model's agreement with the transistors, and the
logic's bench and flow are not built yet. They stand in `signoff/pending` with every other open item, among them the
ZQ searches that end at a code-range end at slow and fast when a 36 mV comparator shift is planted (the legs need more
trim range).

Until the logic trains them, the lane takes its codes from its own characterisation on transistors: ZQ codes from the
comparator's decisions (plain and swapped, averaged), VrefDQ at the middle of the measured pad levels, and the delay
code that centres the strobe in the data eye from the measured strobe delays. The codes were pull-up 10, 24 and 2,
pull-down 9, 21 and 1, VrefDQ 57, 59 and 56, and delay 16, 4 and 10 at typical, slow and fast.

Energy is the charge drawn over the 127 compared bits times its supply, divided by 127. Writes draw from vdd, vddq and
the DRAM's DQ termination supply, reads from vdd and vddq, and each direction adds one eighth of the strobe path's
supplies and the DRAM's strobe termination. With DQ held high after the write pattern, the DRAM's DQ termination draws
0.0015 pJ a bit, and its strobe termination draws 1.007 times what its pad voltages over 60 ohm give (lane, typical).

A CI run took 2001 s on 8 cores. The lane bench used 52, 45 and 56 CPU minutes at typical, slow and fast, and a
transistor lane costs about 40 CPU seconds a nanosecond of simulated time.

Plots drawn by `python3 -m lodq.plots` from those runs are in `doc/plots`: the channel's insertion loss and the read
eye at the DQ pad at each corner.

A run of 127 bits each way shows the lane working; it proves no low error rate.

## Matched strobe paths

The write strobe is made by copies of the DQ serialiser and driver clocked by the quadrature clock, and the read
strobe receiver is a copy of the data amplifier's input stage. Strobe and data therefore see the same circuits and
track over process, voltage and temperature, and no write-side delay line is needed.

| Figure (lane) | Typical | Slow | Fast |
|---|---|---|---|
| Write DQS against the middle of the DQ eye at the DRAM pad | -3.0 ps | -4.9 ps | -3.2 ps |
| Write DQS against the middle of the DQ eye at the controller pads | -4.2 ps | -7.6 ps | -3.9 ps |
| Read delay, DQ pad to rx_amp output | 29.3 ps | 35.4 ps | 24.8 ps |
| Read delay, DQS pads to dqs_rx output | 26.3 ps | 33.3 ps | 21.6 ps |
| Strobe path less data path | -3.1 ps | -2.2 ps | -3.3 ps |
| Slicer clock against the middle of the data eye at the slicer input | +16.9 ps | +11.2 ps | +25.5 ps |

The write strobe stays within 5 ps of the middle of the data eye at the DRAM pad at every corner, inside the 10 ps
budget, with no delay line on the write side. On reads the receivers match within 3.3 ps, but the strobe delay line
adds 323 to 585 ps of insertion delay that the data path does not share, so the trained delay code does not yet hold
through drift as the plan intends. The slicer clock lands 11 to 26 ps late of the eye centre because the delay code is
chosen from a short characterisation run rather than trained on errors.

## Getting started

The project needs `signoff`, the project's sign-off command, installed on the machine with ngspice 45, the ASAP7 kit
under `$PDK_ROOT`, and Python 3 with NumPy and pytest. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

On a fresh machine two commands do all the set-up and checking:

```
make lane    # the lane at the typical corner, through signoff sim
make test    # the tests of the measurement and calibration code
```

`make bench BENCH=zq CORNER=slow` runs one block bench at one corner, and `make signoff` runs the whole sign-off, as CI
does in `.ci/run`.

## Layout

| Folder | Holds |
|---|---|
| circuits/ | one leaf block a file, and the levels pod_drv, pod_odt, zq_cal and lodq_slice |
| benches/ | block testbenches, the channel, the DRAM model, and behavioural stand-ins under standin/ |
| lodq/ | the lane script, the ZQ calibration bench, measurement code and the channel's pulse check |
| signoff/ | the sign-off configuration, one fragment a block, the locked limits and the open items |
| tests/ | pytest tests of the measurement code, with cases and fixtures |
| doc/ | block conventions and ports, the design review, and the design failures met on the way |

Open items, rows not met and parts not built yet, are listed in `signoff/pending`, which CI prints.
