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
figures come from the CI run of commit 695db56 (`.ci/run` on a fresh clone with an empty HOME), which gave every
block figure of the CI run of commit 7d0e910 again. That run ended in SIGNOFF FAIL for one reason only: the strobe
gate bench met its CPU row at every corner, so the pending row that listed it had nothing under it. The row has since
left the pending list (see Strobe gate below).

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Leg error from 240 ohm at VDDQ/2 after ZQ calibration | 10 % | 0.92 % | 0.50 % | 7.24 % | zq |
| The same with 36 mV on either comparator input device | 10 % | 2.01 % | 2.83 % | 2.67 % | zq |
| VrefDQ DAC lowest output | 0.42 V | 0.260 V | 0.246 V | 0.272 V | vref_dac |
| VrefDQ DAC highest output | 0.67 V | 0.717 V | 0.678 V | 0.750 V | vref_dac |
| VrefDQ DAC largest step, 0.42 to 0.67 V | 5 mV | 3.73 mV | 3.63 mV | 3.78 mV | vref_dac |
| VrefDQ DAC reversals | 0 | 0 | 0 | 0 | vref_dac |
| Ripple at the selected tap | 1 mV | 0.14 mV | 0.05 mV | 0.16 mV | vref_dac |
| Worst voltage between two terminals of a pump or DAC device | 0.77 V | 0.728 V | 0.690 V | 0.763 V | vref_dac |
| Worst forward bias of a pump or DAC junction | 0.1 V | 0.012 V | 0.009 V | 0.017 V | vref_dac |
| VrefDQ's largest deviation at rx_amp's input under PRBS7 at the pad | 3.3 mV | 0.96 mV | 0.96 mV | 1.24 mV | vref_data |
| VrefDQ settling after a step between codes 127 and 0 | 64 ns | 10.8 ns | 16.0 ns | 7.4 ns | vref_data |
| DQS delay range | 125 ps (250 ps at fast) | 449.6 ps | 720.0 ps | 285.5 ps | dqs_delay |
| DQS delay largest step | 8 ps | 4.38 ps | 6.99 ps | 2.94 ps | dqs_delay |
| DQS delay reversals | 0 | 0 | 0 | 0 | dqs_delay |
| Channel loss at 4 GHz | 4.9 to 5.1 dB | 5.003 dB | | | channel |
| rx_amp gain at Vref 0.28 V and 0.75 V | 4 | 38.6, 25.2 | 21.4, 7.2 | 43.8, 39.6 | rx_amp |
| rx_amp bandwidth at Vref 0.28 V and 0.75 V | 4 GHz | 6.6, 6.9 GHz | 6.0, 7.0 GHz | 8.5, 7.7 GHz | rx_amp |
| Even/odd pairing changes over ten reset releases | 0 | 0 | 0 | 0 | des4_reset |
| rx_amp plus slicer offset before trim, mean magnitude plus 3 sigma over 100 seeds | 45 mV | 36.03 mV | 36.30 mV | 35.77 mV | offset |

The VrefDQ rows come from `signoff sim signoff/lodq.toml vref_dac` and `vref_data` at each corner on the divider pump
and the 0.361 to 0.995 ladder (commit 04c66ff, schematics), not from CI. The pump lifts the ladder's top about 3.5 %
over VDDQ through a capacitive divider, so no device sees more than 0.77 V (doc/failures/vref.rst), and VrefDQ carries
40 fF of decoupling, which the logic's VrefDQ search waits out with a 64 ns dwell after each code change. The
vref_data bench drives PRBS7 from the DRAM model through the channel, with a DRAM termination leg standing in for
pod_odt at the controller pad and rx_amp's outputs unloaded by the slicers.

The offset row comes from a mismatch bench (doc/offset.rst): rx_amp and the even slicer as in the slice, with the odd
slicer as load, 8.5 mV sigma of threshold shift on every device of each matched pair (12 mV a pair) over the fixed
seeds 1 to 100, and each seed's offset found by bisection at the lane's VrefDQ. The sigma is 11.70, 11.72 and
11.62 mV at typical, slow and fast. The IBIS comparison and the logic's flow are not built yet. They stand in
`signoff/pending` with every other open item, among them the ZQ searches that end at a code-range end at slow and fast
when a 36 mV comparator shift is planted (the legs need more trim range), and the strobe delay range at fast, which
leaves no room for the strobe's drift at every phase.

Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges allow
and no corner covers (slow and cold, fast and hot at low supply, passives against transistors, VDD against VDDQ).
`make crossed` runs every deck bench, zq and vref_dac there through `signoff sim`, from crossed/lodq_crossed.toml,
which adds the crossings as corners outside signoff/, and doc/crossed_corners.rst gives the results of its run on
commit 63f0445. Six rows miss or benches stop there, and each stands in `signoff/pending`.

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

The strobe gate bench was run at both loads on its own, at commit 98dbfc4, before the gate joined the slice, and its
rows come from those runs. At 0.30 fF it still gives no slicer clock edge or divider step while closed and 16 edges a
burst in every chain at every corner, and its strobe path grows from 460.9 to 500.2 ps at fast and from 837.3 to
940.7 ps at slow (designed chain, schematics). The lane, model and dqs_drift rows at both loads are from the states
named above, without the gate in the slice, and were not run again with it.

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
parity alone. The figures below are from `signoff sim signoff/lodq.toml lane` at the three corners on commit aca6dab,
with the strobe gate, the divider pump and the decoupled VrefDQ in the slice, not from CI. The codes and windows come
from the model, the rest from the schematics, and the model's replay of the same read decks gives the model rows.

| Row | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| PRBS7 write errors in 127 bits | 0 | 0 | 0 | 0 | schematics |
| PRBS7 read errors in 127 bits, at the logic's parity | 0 | 0 | 0 | 0 | schematics |
| Codes taken from the logic's bring-up | 4 | 5 | 5 | 5 | model |
| Pull-up, pull-down leg codes | | 10, 9 | 24, 21 | 2, 1 | model |
| VrefDQ code (passing window) | | 57 (27 to 87) | 58 (33 to 83) | 57 (24 to 89) | model |
| Strobe delay code (passing window) | | 46 (31 to 62) | 45 (36 to 54) | 60 (36 to 84) | model |
| Word parity | | 0 | 0 | 1 | model |
| Drift room D + k s | | 42 codes | 33 codes | 46 codes | model |
| Read eye height at the DQ pad | 150 mV at slow | 263.8 mV | 220.5 mV | 287.3 mV | schematics |
| Read eye width at the DQ pad | 0.6 UI at slow | 0.816 UI | 0.752 UI | 0.832 UI | schematics |
| Sampling margin at the slicer input | | 47.3 ps | 39.5 ps | 49.5 ps | schematics |
| Sampling margin on the model, same bits | | 44.0 ps | 42.1 ps | 46.3 ps | model |
| Model against transistors, eye height | 20 % | 2.3 % | 5.4 % | 1.7 % | model, schematics |
| Model against transistors, sampling margin | 20 % | 7.0 % | 6.4 % | 6.4 % | model, schematics |
| des4 word latency, both halves and every read deck | | 7 edges | 7 edges | 7 edges | schematics |
| Write eye height at the DRAM pad | | 240.5 mV | 183.2 mV | 250.5 mV | schematics |
| Write eye width at the DRAM pad | | 0.616 UI | 0.400 UI | 0.648 UI | schematics |
| Write energy per bit | 1.2 pJ (0.9 pJ stretch) | 0.435 pJ | 0.356 pJ | 0.483 pJ | schematics |
| Read energy per bit | 1.2 pJ (0.9 pJ stretch) | 0.554 pJ | 0.484 pJ | 0.629 pJ | schematics |
| Of which idle blocks of the other direction, write and read | | 0.007, 0.016 pJ | 0.005, 0.013 pJ | 0.010, 0.020 pJ | schematics |
| CPU seconds of the whole bench | | 1572 | 1588 | 1890 | |

Each deck holds only the blocks of its direction, and every pad keeps its driver, its termination and the receivers'
inputs. The blocks that leave a direction's decks run in one idle deck of that direction on the same sources, and
their draw over the same windows joins that direction's energy. The read energy rose from 0.537 to 0.554 pJ at typical
with the divider pump, whose switches draw from vddq. Each read deck holds vref_dac at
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
timer scaled alike (doc/model.rst). The figures are from the model bench of the CI run of commit 695db56, all from
the model with parameters characterised on the schematics at the corner.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Bring-up failures | 0 | 0 | 0 | 0 |
| Codes: pull-up, pull-down, VrefDQ, delay, parity (lane 0) | | 10, 9, 57, 46, 0 | 24, 21, 58, 45, 0 | 2, 1, 56, 60, 1 |
| Worst leg error over the 0 to 100 C ramp with periodic ZQ | 5 % (stretch) | 5.97 % | 4.09 % | 8.95 % |
| Sampling margin after training | | 43.2 ps | 42.1 ps | 46.2 ps |
| Margin lost over the temperature ramp, tracking on | 12 ps | 1.8 ps | 4.0 ps | 0.3 ps |
| Margin lost over the supply sweep, tracking on | 12 ps | 2.2 ps | 11.0 ps | 1.0 ps |
| Margin lost over the temperature ramp, tracking off | | 15.0 ps | 39.3 ps | 27.6 ps |
| Margin lost over the supply sweep, tracking off | | 35.2 ps | 110.6 ps | 26.8 ps |
| 120 ohm VrefDQ windows touching a code-range end | 0 | 0 | 0 | 0 |

The leg error misses its 5 % stretch row at typical and fast, because the average of the plain and swapped searches
rounds toward the weaker leg; finer trim near 240 ohm belongs with the wider trim range, and both stand in
`signoff/pending`.


The logic bench (`logic`, `python3 -m lodq.logic`) closes the logic's loops around the model with parameter sets of its
own in tests/cases/. It ran 33 cases with no failure and one listed miss (reads with a chattering idle strobe between
them, which a gate enable that moves in 500 ps steps cannot reject; tb/logic/misses.txt), flagged the open ZQ resistor,
and its reset test showed no unknown output (`LODQ_JOBS=2 python3 -m lodq.logic` on commit a5dfbed, 805 CPU s with
two cases at a time, against 722 CPU s for the 27 cases before). The new cases run host writes in bursts of up to 16
at 20 txclk phases, compared word by word at the DRAM (write_runs), and end ZQ at each end of each leg's trim range
and after a ZQ time-out, each with its own cause code. The planted slip in tests/faults/logic_zq_rounding.patch is
caught by the lodq_zq unit bench alone (`make unit UNIT=lodq_zq`), whose plain and swapped searches now include odd
sums. doc/logic.rst is the logic's reference and doc/model.rst the model's.

### Strobe gate

dqs_gate sits between dqs_dly and the slicer and des4 clocks and passes the delayed strobe only in whole bursts of
eight periods after the logic's `gate_en` (doc/dqs_gate.rst). Its bench runs one deck a corner: a read of a lead-in
and a judged burst, the strobe released under termination for more than 32 UI, one write burst of the controller's
own strobe, and the read again, with three receive chains on the same pads whose dqs_rx carries no shift, 36 mV or
-36 mV, so that the released strobe idles high in one chain and low in the others. The designed chain runs at the
delay code that the logic trained in the lane (46, 45 and 60 at typical, slow and fast), and the two shifted chains
at the two ends of the codes that centring can choose with its drift room (42 and 85 at typical, 94 and 33 at slow,
46 and 81 at fast, the ends swapped at slow so that each idle polarity meets each end). The figures are from
`signoff sim signoff/lodq.toml dqs_gate` at each corner on commit 4b3e1d2 (schematics), the same in each chain where
one figure is given.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Slicer clock edges while closed | 0 | 0 | 0 | 0 |
| des4 divider steps while closed | 0 | 0 | 0 | 0 |
| Slicer clock edges a read burst gets | 16 | 16 | 16 | 16 |
| Idle levels judged | 2 | 2 | 2 | 2 |
| Released strobe off its rail where the gate can open, designed chain | 20 % of vdd | 26.0 % | 0.004 % | 0.003 % |
| The same, chains with 36 mV and -36 mV | 20 % of vdd | 0.002 %, 0.61 % | 0.002 %, 0.56 % | 0.003 %, 0.63 % |
| Newton iterations of the deck | 41000 | 17759 | 16632 | 19481 |

At typical the designed chain idles low after the first read and its released strobe trips high 1.68 ns after the
read's last falling edge, so the bench reads it at 0.182 V. No false clock follows, but the strobe path must sit at a
rail whenever the gate can open, and the row stands in `signoff/pending` as gate_idle_off_rail_designed. The mend
belongs to dqs_rx, whose idle bias must be removed at the receiver itself when the DRAM's strobe driver turns on
(doc/failures/dqs_gate.rst). The deck's work is bounded by its Newton iterations, at 2.11 times the 19442 of a quiet
run at fast, the headroom that the earlier row of 900 CPU s had over that run's 426 s, because CPU seconds follow the
machine's load with the work unchanged. CPU seconds are still printed (391, 368 and 448 s on a machine loaded to 13
to 15 processes). At fast the deck runs on ngspice's own sparse solver, because KLU stops it at 8.02 ns with the time
step too small. The lane's read decks hold `gate_en` high
over their continuous read train, so the fall of `gate_en` inside a last burst is judged by this bench and by the
logic bench on the model.

An idle bias on dqs_rx from the gate's `closed` output (design review finding 38) was built, with a `dqs_idle` bench
and a `gate_count` bench for where `gate_en` may fall, and every row of both held at every corner at 0.15 and 0.30
fF. With the bias in the slice the lane's three read decks at slow disagreed on the read latency (3.010, 3.010 and
3.301 UI) in the CI run of commit 325c65c, so the slice was taken back to the receiver without it. The circuit,
benches and figures are in the history from commit 24c7ad8 on, and the failure in doc/failures/dqs_gate.rst.

### Planted faults

Each fault is a patch under tests/faults/ that the sign-off applies to a copy of the project, and its row must then
fail at some corner. Each patch's first lines say that it is a deliberate test bug.

| Fault | Slip | Row that must fail | Seen outside CI |
|---|---|---|---|
| logic_zq_rounding | the plain and swapped ZQ searches averaged by truncation in lodq_zq | its own command, `make unit UNIT=lodq_zq` | the four odd-sum searches of the unit bench fail |
| ser4_select_swap | the two clock phases of ser4's final 2:1 select swapped | ser4_errors | 34 and 30 of 64 bits wrong at slow and fast |
| vref_dac_end_resistors_swapped | the end resistors of the vref_dac ladder with each other's values | model_bringup | bring-up on the model fails with cause 5 (gate) at slow |

The vref_dac slip moves a row of the model, not a block row. Characterisation reads the ladder's taps, whose highest
falls to about 0.63 of the ladder's top, into the model. At the reset code VrefDQ then sits near the low level of the
read eye, so the gate's training reads zeros as ones and bring-up ends before the VrefDQ search. When
bring-up fails, the model bench prints its figures and the cause, skips the ramps and ends normally. The last column
comes from `signoff sim` with each patch applied by hand (schematics), and CI's faults check runs every fault at
every corner.

### CPU and wall time

Every bench prints its own CPU seconds, and CI prints its wall time at the end of its output. CI's budget is the
CPU of one whole `.ci/run`. In the CI run of commit 63f0445 each bench printed these CPU seconds over the three corners
(the user CPU of the whole `.ci/run` was 19,700 s in 2814 s of wall time on 8 cores):

| Bench, CI run of commit 63f0445 | CPU seconds |
|---|---|
| lane | 7245 |
| model | 2722 |
| logic | 695 |
| dqs_gate | 1129 |
| offset | 692 |
| the other block benches, three faults and make test | about 7200 |

CPU seconds of one deck follow the machine's load by up to 2.4 times with the work unchanged, so each change below
was measured with the old bench and the new one started together on one machine, at one corner, and every printed
figure compared. The machine carried 11 to 21 processes on its 8 cores during these runs, which inflates every figure
alike.

| Bench, slow corner, side by side | Before (commit 63f0445) | After | Change |
|---|---|---|---|
| lane | 2378 | 1632 | decks hold the blocks of their direction, one idle deck a direction adds the rest's draw |
| zq | 252.0 | 115.6 | decisions capped at a 5 ps step in place of 2 ps |
| des4_reset | 377.5 | 196.0 | 5 ps step ceiling, one strobe period before each release, runs end at 3.7 ns |
| des4 | 131.7 | 60.9 | 3 ps step ceiling in place of 1 ps |
| ser4 | 81.5 | 47.8 | 2 ps step ceiling in place of 1 ps |
| pod_predrv | 42.9 | 24.6 | 2 ps step ceiling in place of 1 ps |
| slicer | 85.4 | 58.6 | 0.75 ps step ceiling in place of 0.5 ps |

Every figure of these benches stayed within its noise, and every row holds at the three corners (the failure note of
each block gives its figures before and after). The lane's figures agreed to four digits, with the write and read
energy each up by less than 0.02 %, and the lane at slow ran the write idle deck at a 10 ps step that the lane later
took back to 5 ps, which adds about 56 CPU s. The logic fault is now judged by the lodq_zq unit bench alone, in
seconds, where it reran the whole logic bench (695 CPU s). The vref_dac bench starts its pump near its settled level
and took 636 to 714 CPU s on the new pump and ladder, against about 850 s before on a machine as loaded, and the new
vref_data bench takes about 100 s a corner. The dqs_gate bench's work is unchanged (53,872 against 53,599 Newton
iterations over its three corners).

A whole `.ci/run` of commit 404fbec on this project's machine (8 cores, a fresh clone with an empty HOME) took 2437 s
of wall time, against 4301 s for the last landed run on a machine of the same kind. It ended in SIGNOFF FAIL for one
reason only, a pending row whose key ran into its reason, so nothing stood under the key; the row was mended. Its
benches printed these CPU seconds over the three corners, beside commit 63f0445's from the table above, which ran on
another machine, so the ratios are indications, not measurements on one machine:

| Bench | Commit 63f0445 | Commit 404fbec | Ratio |
|---|---|---|---|
| lane | 7245 | 5368 | 74 % |
| model | 2722 | 2289 | 84 % |
| logic | 695 | 804 | 116 % |
| dqs_gate | 1129 | 1244 | 110 % |
| offset | 692 | 699 | 101 % |
| vref_dac | not listed apart | 2041 | |
| vref_data (new) | | 351 | |
| zq | not listed apart | 347 | |
| the three faults | in the block benches | 368 s of wall time | |

The deck benches print no CPU figure of their own, so their share is known only from the side-by-side runs above.
`.ci/run` now prints its user and system CPU with `times` at the end. The next run, of commit 401787f on the same
machine, ended in SIGNOFF OPEN with every failing item on the pending list, in 2620 s of wall time and 18,371 s of
user CPU (70 s of system CPU), against 19,700 s of user CPU for commit 63f0445 on another machine. The whole run is
therefore not shown at two thirds of commit 63f0445's CPU on one machine, which stands in `signoff/pending` as
ci_cpu.

The lane's target of 60 % of its CPU in commit 63f0445 is not reached (68.6 % side by side at slow), and stands in
`signoff/pending` as lane_cpu with the attempts in doc/failures/lane.rst. The drivers and terminations hold groups of
identical legs on one pad, and the lane's and the characterisation's decks fold each group into one leg whose
elements carry the group's size as their multiplier. At fast, any read deck that KLU stops with the time step too small
is run again at once on ngspice's own sparse solver, and its stopped run's CPU is printed apart.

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
| Read delay, DQ pad to rx_amp output | 29.1 ps | 35.0 ps | 24.3 ps |
| Read delay, DQS pads to dqs_rx output | 26.1 ps | 33.2 ps | 21.4 ps |
| Strobe path less data path | -3.0 ps | -1.8 ps | -2.9 ps |
| Slicer clock against the middle of the data eye at the slicer input | -4.8 ps | -9.1 ps | -1.9 ps |

The write strobe stays within 7 ps of the middle of the data eye at the DRAM pad at every corner, inside the 10 ps
budget, with no delay line on the write side. On reads the receivers match within 3.1 ps. The strobe delay line and
the strobe gate add several hundred ps of insertion delay that the data path does not share, and the logic's read
tracking follows its drift on the model. With the delay code trained on errors, the slicer clock lands within 10 ps of
the middle of the data eye at the slicer input (the CI run of commit 695db56).

## Getting started

The project needs `signoff`, the sign-off command, installed on the machine, with ngspice 45, Icarus Verilog,
Verilator, Yosys with read_slang and the ASAP7 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and CI prints
that list after the run.

```
make test    # the logic's lint and synthesis, its unit benches, the model's benches and the pytest tests
make lane    # the lane at the typical corner, through signoff sim
```

Each target that runs Python installs the packages of requirements.txt (NumPy, pytest, matplotlib) first, once, so
these two commands do the whole set-up on a fresh machine. `make setup` installs them alone.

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
| crossed/ | the configuration that adds the crossed corners, run by `make crossed` and never by CI |
| tests/ | pytest tests of the measurement code, with cases and fixtures |
| doc/ | block conventions and ports, the logic and the model, the design review, the crossed corners, and the design failures met on the way |

Open items, rows not met and parts not built yet, are listed in `signoff/pending`, which CI prints.
