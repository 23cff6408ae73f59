# LODQ

LODQ is the controller-side data slice of an accelerator's DRAM interface. One slice carries one DQ bit and a
differential DQS at 8 Gb/s in DDR4-style pseudo-open-drain (POD) signalling, on ASAP7 low-threshold FinFETs at
VDD = VDDQ = 0.7 V. Every block of the data path is a hand-written SPICE subcircuit, and the lane carries PRBS7 both
ways through the slice's pads, an RLGC channel and a transistor model of the DRAM end. The trim and training logic
is synthesisable SystemVerilog, and it brings the lane up on a real-number model of the slices whose parameters come
from block simulations at each corner. The transistor lane then runs on the codes that the logic found.

```
 write  txd[3:0] 2 GHz --> ser4 (ck_i) --> pod_predrv --> 7+7 legs --> DQ pad ====channel==== DRAM, 60 ohm ODT
        1010 ----------> ser4 (ck_q) --> pod_predrv --> 7+7 legs --> DQS_t/DQS_c ==channel== DRAM
 read   DRAM 34 ohm ==channel==> DQ pad + pod_odt --> rx_amp --> slicer (even) --> des4 --> rxd_even[3:0]
                                             vref_dac (vref_boost) --^  slicer (odd) --> des4 --> rxd_odd[3:0], rclk 1 GHz
        DRAM ==channel==> DQS pads + pod_odt --> dqs_rx --> dqs_dly --> dqs_gate (gate_en) --> strobe, strobe_b to the slicers
 ZQ     zq_cal: replica legs against 240 ohm on the zq pad, zq_cmp plain and swapped
```

## Results

The block figures below come from the schematics (pre-layout transistor netlists with junction areas and 0.15 fF of
wire load on every local net), simulated in ngspice 45 with the kit's BSIM-CMG models, by `signoff run
signoff/lodq.toml` on a clean clone (CI, `.ci/run`). None comes from an extracted layout. CI runs every bench at the
three corners of the specification: typical (tt, 0.700 V, 25 C), slow (ss, 0.665 V, 100 C, resistors +20 %,
capacitors +10 %) and fast (ff, 0.735 V, 0 C, resistors -20 %, capacitors -10 %). Each row names its bench. The
figures come from the CI run of commit 7d0e910 (`.ci/run` on a fresh clone with an empty HOME, SIGNOFF OPEN), which
gave every figure of the earlier CI run of commit dc92210 again and added the offset row.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Leg error from 240 ohm at VDDQ/2 after ZQ calibration | 10 % | 0.92 % | 0.50 % | 7.24 % | zq |
| The same with 36 mV on either comparator input device | 10 % | 2.01 % | 2.83 % | 2.67 % | zq |
| VrefDQ DAC lowest output | 0.42 V | 0.261 V | 0.248 V | 0.275 V | vref_dac |
| VrefDQ DAC highest output | 0.67 V | 0.720 V | 0.684 V | 0.756 V | vref_dac |
| VrefDQ DAC largest step, 0.42 to 0.67 V | 5 mV | 3.82 mV | 3.75 mV | 3.90 mV | vref_dac |
| VrefDQ DAC reversals | 0 | 0 | 0 | 0 | vref_dac |
| Ripple at the selected tap | 1 mV | 0.43 mV | 0.35 mV | 0.43 mV | vref_dac |
| DQS delay range | 125 ps (250 ps at fast) | 449.6 ps | 720.0 ps | 285.5 ps | dqs_delay |
| DQS delay largest step | 8 ps | 4.38 ps | 6.99 ps | 2.94 ps | dqs_delay |
| DQS delay reversals | 0 | 0 | 0 | 0 | dqs_delay |
| Channel loss at 4 GHz | 4.9 to 5.1 dB | 5.003 dB | | | channel |
| rx_amp gain at Vref 0.28 V and 0.75 V | 4 | 38.6, 25.2 | 21.4, 7.2 | 43.8, 39.6 | rx_amp |
| rx_amp bandwidth at Vref 0.28 V and 0.75 V | 4 GHz | 6.6, 6.9 GHz | 6.0, 7.0 GHz | 8.5, 7.7 GHz | rx_amp |
| Even/odd pairing changes over ten reset releases | 0 | 0 | 0 | 0 | des4_reset |
| rx_amp plus slicer offset before trim, mean magnitude plus 3 sigma over 100 seeds | 45 mV | 36.03 mV | 36.30 mV | 35.77 mV | offset |

The offset row comes from a mismatch bench (doc/offset.rst): rx_amp and the even slicer as in the slice, with the odd
slicer as load, 8.5 mV sigma of threshold shift on every device of each matched pair (12 mV a pair) over the fixed
seeds 1 to 100, and each seed's offset found by bisection at the lane's VrefDQ. The sigma is 11.70, 11.72 and
11.62 mV at typical, slow and fast. The IBIS comparison and the logic's flow are not built yet. They stand in
`signoff/pending` with every other open item, among them the ZQ searches that end at a code-range end at slow and fast
when a 36 mV comparator shift is planted (the legs need more trim range), and the strobe delay range at fast, which
leaves no room for the strobe's drift at every phase.

Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges allow
and no corner covers (slow and cold, fast and hot at low supply, passives against transistors, VDD against VDDQ).
doc/crossed_corners.rst gives the results. Six rows miss or benches stop there, and each stands in `signoff/pending`.

### Wire loads doubled

No analog block is drawn on ASAP7, so every transistor bench was run again with the wire load on each local net
doubled to 0.30 fF (`make wires`), and doc/wire_loads.rst, written by `python3 -m lodq.wire_loads`, gives every
transistor row at both loads and each corner against the CI run of commit 7d0e910. The doubled runs are those of
commit ca31b4e, with the model at slow rerun on commit a3b0374 and the lane and des4_reset rerun on commit 2dad679
(schematics). The first doubled run stopped the model and lane at slow in characterisation, whose transmit deck
changed txd at fixed times that a txclk fall had moved within 60 ps of, and des4_reset ran past its 20 minutes beside
the lanes, so those benches were run again once the deck had been mended (doc/failures/characterisation.rst).

At typical and slow the lane still carries PRBS7 both ways with no error, and the read eye at slow is 220.8 mV and
0.744 UI. The sampling margin at slow falls from 42.1 to 35.8 ps, and the model's margin error there rises from 4.3 %
to 9.8 %. Three rows miss at 0.30 fF that hold at 0.15 fF, and each stands in `signoff/pending`:

| Row at 0.30 fF | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Bring-up on the model | 0 failures | 0 | 0 | 1 (centre_range) |
| Margin lost over the supply sweep, tracking on (model) | 12 ps | 8.1 ps | 25.4 ps | not measured |
| VrefDQ DAC largest step over the whole code range | 4 mV | 4.15 mV | 4.35 mV | 4.07 mV |

At fast the strobe's drift grows from 92.4 to 105.5 ps and the delay range falls from 285.5 to 260.5 ps, so read
centring finds no window whose centre leaves the drift room, and bring-up ends in fail in the model bench and in the
lane, which then has no codes and measures nothing at fast. This is the shortfall of the delay range that
dqs_range_drift already lists at 0.15 fF.

### Driver and termination curves

The `zq` bench also gives the large-signal resistance of the calibrated 34 ohm driver (seven legs each way) and the
60 ohm termination (four pull-up legs) at four pad levels, because the eye levels and the IBIS tables follow the
whole curve. Each figure is the voltage across the legs over their current, with the pad held by a source at the
ZQ codes of the corner (schematics, the CI run of commit 7d0e910).

| Resistance, ohm | Typical | Slow | Fast |
|---|---|---|---|
| 34 ohm pull-up at 0.2, 0.5, 0.8, 1.1 VDDQ | 44.0, 34.6, 27.6, 25.1 | 43.2, 34.4, 28.4, 25.8 | 44.5, 35.0, 27.8, 25.3 |
| 34 ohm pull-down at 0.2, 0.5, 0.8, 1.1 VDDQ | 30.2, 34.6, 43.0, 54.3 | 31.3, 34.5, 40.9, 50.7 | 31.0, 36.8, 47.0, 59.9 |
| 60 ohm termination at 0.2, 0.5, 0.8, 1.1 VDDQ | 77.1, 60.5, 48.3, 43.9 | 75.7, 60.2, 49.6, 45.2 | 77.8, 61.3, 48.7, 44.3 |

Each leg conducts less in saturation, so a pull-up is weakest with the pad low and a pull-down with the pad high.

### The lane on the logic's codes

The `lane` bench characterises the corner's blocks on transistors, writes the model's parameters, brings the byte up
with the logic (rtl/) on the real-number model (model/) in Icarus, and then runs the transistor lane on the codes
that the logic found: both leg codes, VrefDQ, the strobe delay and the word parity. The read comparison uses that
parity alone. The figures below are from the lane bench of a whole CI run (`.ci/run` on a fresh clone of commit
dc92210, with an empty HOME), at the three corners, and the CI run of commit 7d0e910 gave each of them again. The codes and windows come from the model, the rest from the
schematics, and the model's replay of the same read decks gives the model rows.

| Row | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| PRBS7 write errors in 127 bits | 0 | 0 | 0 | 0 | schematics |
| PRBS7 read errors in 127 bits, at the logic's parity | 0 | 0 | 0 | 0 | schematics |
| Codes taken from the logic's bring-up | 4 | 5 | 5 | 5 | model |
| Pull-up, pull-down leg codes | | 10, 9 | 24, 21 | 2, 1 | model |
| VrefDQ code (passing window) | | 57 (31 to 82) | 57 (32 to 82) | 56 (23 to 88) | model |
| Strobe delay code (passing window) | | 50 (35 to 65) | 48 (39 to 57) | 64 (41 to 88) | model |
| Word parity | | 0 | 0 | 1 | model |
| Drift room D + k s | | 42 codes | 33 codes | 46 codes | model |
| Read eye height at the DQ pad | 150 mV at slow | 263.8 mV | 220.4 mV | 287.3 mV | schematics |
| Read eye width at the DQ pad | 0.6 UI at slow | 0.752 UI | 0.744 UI | 0.760 UI | schematics |
| Sampling margin at the slicer input | | 44.3 ps | 42.1 ps | 44.9 ps | schematics |
| Sampling margin on the model, same bits | | 45.7 ps | 43.9 ps | 45.3 ps | model |
| Model against transistors, eye height | 20 % | 2.3 % | 5.4 % | 1.7 % | model, schematics |
| Model against transistors, sampling margin | 20 % | 3.3 % | 4.3 % | 0.9 % | model, schematics |
| Write eye height at the DRAM pad | | 240.5 mV | 183.2 mV | 250.5 mV | schematics |
| Write eye width at the DRAM pad | | 0.616 UI | 0.400 UI | 0.648 UI | schematics |
| Write energy per bit | 1.2 pJ (0.9 pJ stretch) | 0.435 pJ | 0.356 pJ | 0.483 pJ | schematics |
| Read energy per bit | 1.2 pJ (0.9 pJ stretch) | 0.537 pJ | 0.468 pJ | 0.613 pJ | schematics |

Run alone by `signoff sim`, the slow corner of the same state gave the same figures. Each read deck holds vref_dac at
its own operating point until 300 ps, so VrefDQ is settled when the DRAM starts and a 10-bit read lead suffices
(doc/failures/lane.rst).

A run of 127 bits each way shows the lane working; it proves no low error rate. Energy is the charge drawn over the
127 compared bits times its supply, divided by 127. Writes draw from vdd, vddq and the DRAM's DQ termination supply,
reads from vdd and vddq, and each direction adds one eighth of the strobe path's supplies and the DRAM's strobe
termination. With DQ held high after the write pattern, the DRAM's DQ termination draws 0.0018 pJ a bit, and its
strobe termination draws 1.007 times what its pad voltages over 60 ohm give (lane, typical).

The sampling margin is the smaller of two times at the slicer input over the 127 compared bits: from the latest data
crossing before a slicer clock edge to that edge, and from the edge to the earliest crossing after it. A model
figure's error is its distance from the transistor figure in percent of the transistor figure.

### Training and the periodic loops on the model

The `model` bench brings the byte up on the model at the corner's supplies and temperature, then runs the periodic
ZQ and read tracking over a 0 to 100 C ramp and a supply sweep in the slowing direction, compressed in time with the
timer scaled alike (doc/model.rst). The figures are from `signoff sim signoff/lodq.toml model --corner X` on the
state of this README, all from the model with parameters characterised on the schematics at the corner.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Bring-up failures | 0 | 0 | 0 | 0 |
| Codes: pull-up, pull-down, VrefDQ, delay, parity (lane 0) | | 10, 9, 57, 50, 0 | 24, 21, 57, 48, 0 | 2, 1, 56, 64, 1 |
| Worst leg error over the 0 to 100 C ramp with periodic ZQ | 5 % (stretch) | 5.97 % | 4.09 % | 8.95 % |
| Sampling margin after training | | 45.3 ps | 43.5 ps | 45.2 ps |
| Margin lost over the temperature ramp, tracking on | 12 ps | 3.6 ps | 5.1 ps | 0.5 ps |
| Margin lost over the supply sweep, tracking on | 12 ps | 6.0 ps | 11.3 ps | 0.0 ps |
| Margin lost over the temperature ramp, tracking off | | 19.5 ps | 38.7 ps | 25.7 ps |
| Margin lost over the supply sweep, tracking off | | 36.0 ps | 109.9 ps | 24.5 ps |
| 120 ohm VrefDQ windows touching a code-range end | 0 | 0 | 0 | 0 |

The leg error misses its 5 % stretch row at typical and fast, because the average of the plain and swapped searches
rounds toward the weaker leg; finer trim near 240 ohm belongs with the wider trim range, and both stand in
`signoff/pending`.


The logic bench (`logic`, `python3 -m lodq.logic`) closes the logic's loops around the model with parameter sets of its
own in tests/cases/. It ran 24 cases with no failure and one listed miss (reads with a chattering idle strobe between
them, which a gate that moves on word-clock edges cannot reject; tb/logic/misses.txt), flagged the open ZQ resistor,
and its reset test showed no unknown output (`signoff sim signoff/lodq.toml logic`, 1588 CPU s). The planted slip in
tests/faults/logic_zq_rounding.patch makes it fail. doc/logic.rst is the logic's reference and doc/model.rst the
model's.

### Planted faults

Each fault is a patch under tests/faults/ that the sign-off applies to a copy of the project, and its row must then
fail at some corner. Each patch's first lines say that it is a deliberate test bug.

| Fault | Slip | Row that must fail | Seen outside CI |
|---|---|---|---|
| logic_zq_rounding | the plain and swapped ZQ searches averaged by truncation in lodq_zq | logic_failures | |
| ser4_select_swap | the two clock phases of ser4's final 2:1 select swapped | ser4_errors | 34 and 30 of 64 bits wrong at slow and fast |
| vref_dac_end_resistors_swapped | the end resistors of the vref_dac ladder with each other's values | model_bringup | bring-up on the model fails with cause 7 (vref_range) at slow and fast |

The vref_dac slip moves a row of the model, not a block row. Characterisation reads the ladder's taps, whose highest
falls to 0.647 of the ladder's top, into the model, and every lane's VrefDQ window then runs into code 127. When
bring-up fails, the model bench prints its figures and the cause, skips the ramps and ends normally. The last column
comes from `signoff sim` with each patch applied by hand (schematics), and CI's faults check runs every fault at
every corner.

### CPU and wall time

Every bench prints its own CPU seconds. The lane was measured side by side with the first lane (its last landed
state before the decks were split) on one machine of 8 cores at the slow corner, with other simulations loading it
to 9 to 14 processes throughout, by `signoff sim signoff/lodq.toml lane --corner slow` in two checkouts:

| Lane at slow, side by side | First lane | This state | Target |
|---|---|---|---|
| CPU seconds, whole bench | 6237 | 6811 | 50 % of the first lane |
| Wall seconds | 4385 | 2357 | 50 % of the first lane |
| Characterisation, CPU seconds | not printed | 536 (7.9 % of the lane) | 10 % of the lane |
| Bring-up on the model, CPU seconds | none | 335 | |

The wall time fell to 54 % and the characterisation to 7.9 % of the lane, but the lane's CPU did not fall,
because the read decks need a 2.5 ps step for the strobe through dqs_dly and every deck simulates its own preamble.
Since then the read lead went from 24 bits back to 10. Run alone on a quiet machine at slow, the lane took 4969 CPU
seconds and 1253 s of wall time, not side by side with the first lane. The attempts and the analysis are in doc/failures/lane.rst, and the target
stands in `signoff/pending` as lane_cpu.

In the whole CI run of commit dc92210 (8 cores, every bench beside the others), each bench printed these CPU seconds.
The lane runs its simulations at a lower priority than the other benches, so that the shorter ones keep the cores
they need within their time limits, and it takes the rest.

| CPU seconds in CI | Typical | Slow | Fast |
|---|---|---|---|
| lane, whole bench | 5864 | 5875 | 6127 |
| of which characterisation | 384 | 429 | 395 |
| of which bring-up on the model | 255 | 275 | 254 |
| of which write decks | 2328 | 2169 | 2516 |
| of which read decks | 2873 | 2980 | 2937 |
| model | 1741 | 1893 | 1641 |
| logic (no corner) | 1730 | | |

CI prints its wall time at the end of its output. That run took 5490 s and ended in SIGNOFF OPEN; the CI run of
the last landed state before the lane took the logic's codes took 4094 s. The CI run of commit 7d0e910, which adds
the offset bench, the driver curves and two more planted faults, took 7726 s, with other simulations on the same
machine for about its first 40 and its last 15 minutes, so its wall time overstates the run alone. Its lanes printed
6979 to 7267 CPU s and its faults check took 1068 s.

Plots drawn by `python3 -m lodq.plots` from the lane runs are in `doc/plots`: the channel's insertion loss, the read
eye at the DQ pad and the training trace of lane 0 (the VrefDQ search and read centring as the logic judged them on
the model). Each plot names its run in its title.

## Matched strobe paths

The write strobe is made by copies of the DQ serialiser and driver clocked by the quadrature clock, and the read
strobe receiver is a copy of the data amplifier's input stage. Strobe and data therefore see the same circuits and
track over process, voltage and temperature, and no write-side delay line is needed.

| Figure (lane) | Typical | Slow | Fast |
|---|---|---|---|
| Write DQS against the middle of the DQ eye at the DRAM pad | -3.0 ps | -6.6 ps | -3.1 ps |
| Write DQS against the middle of the DQ eye at the controller pads | -3.3 ps | -6.4 ps | -3.2 ps |
| Read delay, DQ pad to rx_amp output | 29.1 ps | 34.9 ps | 24.3 ps |
| Read delay, DQS pads to dqs_rx output | 26.1 ps | 33.2 ps | 21.4 ps |
| Strobe path less data path | -3.0 ps | -1.7 ps | -2.9 ps |
| Slicer clock against the middle of the data eye at the slicer input | -3.1 ps | -7.7 ps | -3.1 ps |

The write strobe stays within 7 ps of the middle of the data eye at the DRAM pad at every corner, inside the 10 ps
budget, with no delay line on the write side. On reads the receivers match within 3.1 ps. The strobe delay line adds
323 to 585 ps of insertion delay that the data path does not share, and the logic's read tracking follows its drift
on the model. With the delay code trained on errors, the slicer clock lands within 8 ps of the middle of the data
eye at the slicer input (the CI run above).

## Getting started

The project needs `signoff`, the sign-off command, installed on the machine, with ngspice 45, Icarus Verilog,
Verilator, Yosys with read_slang and the ASAP7 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and CI prints
that list after the run.

```
make setup   # the Python packages in requirements.txt (NumPy, pytest, matplotlib)
make test    # the logic's lint and synthesis, its unit benches, the model's benches and the pytest tests
make lane    # the lane at the typical corner, through signoff sim
```

`make bench BENCH=zq CORNER=slow` runs one bench at one corner, `make logic` the logic bench, `make model
CORNER=slow` the model bench, and `make signoff` the whole sign-off, as CI does in `.ci/run`. After the sign-off, CI
prints the energy and timing budget of its run with `python3 -m lodq.budget build/signoff/lodq/spec` (doc/budget.rst).
`make wires` runs every transistor bench again with the wire load doubled and writes doc/wire_loads.rst against the
last sign-off run (`BASE`, by default build/signoff/lodq/spec).

## Layout

| Folder | Holds |
|---|---|
| circuits/ | one leaf block a file, and the levels pod_drv, pod_odt, zq_cal and lodq_slice |
| benches/ | block testbenches, the channel, the DRAM model, and behavioural stand-ins under standin/ |
| lodq/ | the lane, characterisation, model, logic and ZQ bench scripts, measurement code and plots |
| rtl/ | the trim and training logic, one module a file |
| model/ | the real-number model of every block, the channel and the DRAM end |
| tb/ | the logic's unit benches and self-checking bench, the model's benches and the bench of the model run |
| signoff/ | the sign-off configuration, one fragment a block, the locked limits and the open items |
| tests/ | pytest tests of the measurement code, with cases and fixtures |
| doc/ | block conventions and ports, the logic and the model, the design review, the crossed corners, and the design failures met on the way |

Open items, rows not met and parts not built yet, are listed in `signoff/pending`, which CI prints.
