Lane
====

- The first behavioural lane showed 43 write errors. The write stimulus
  launched a txd word every 1 ns, the read word period, instead of every
  500 ps, so each word went out twice. The write word period is now four
  unit intervals.
- The first behavioural read showed 28 errors with every odd bit right.
  The comparison took the even word as the earlier bit of each pair, but
  which slicer sees the earlier bit depends on the strobe delay. The first
  lanes then tried both pairings and kept the better one, which would also
  hide a word parity that the logic had trained wrongly. The comparison now
  takes the parity from the logic alone. Each des4 word is placed on the
  clock edges of its own slicer by matching it against the decisions that
  the slicer's latch holds, the words are merged in time order, and the
  stream is aligned only at lags that keep the parity (see Parity below).
- The first transistor lane spent about 60 s on each operating point, in
  gmin stepping around the pump's capacitor-only nodes, and 100 s for each
  nanosecond at a 1 ps step. The full decks now start from zero with the
  supplies ramped over 50 ps (uic), take a 5 ps step limit and use KLU, which
  brought a nanosecond to about 40 s at typical. Without the ramp the fast
  corner stopped at 15 ps with a time step too small on ck_i.
- With uic and an initial condition on the ladder top alone, the read at
  typical showed 34 errors and VrefDQ at 0.31 V, because the pump's 20 pF
  reservoir started at 0 V and pulled the top down through its filter. The
  reservoir now starts at its settled level, which the characterisation for
  the model measures (``vref_pump_v`` and ``vref_top_v``).
- The lane's own strobe characterisation left the slicer clock 11 to 26 ps
  late of the middle of the data eye, because it chose the delay code from
  a short run with a pattern of long runs. It is gone from the bench, with
  the ZQ search and the pump and levels decks, and the codes come from the
  logic's bring-up on the model.
- The first lane at slow on the logic's codes stopped in the read
  comparison with two decisions of one slicer in a row. A des4 word is
  placed by counting its slicer's edges before the rclk edge that samples
  it, but edges too close to the end of a deck to show a decision had been
  dropped, so the last word of one deck landed one edge early and
  overlapped the word before it. Words sampled after the last kept edge of
  either slicer are now left out. Recomputed from the saved waveforms of
  that run, the three read decks then showed no error.
- In the same run the sampling margin on transistors was 23.2 ps against
  43.9 ps on the model (89.5 % apart). The worst edges were the first
  three compared bits of each deck, 11 to 13 bits after the deck began,
  whose data came about 20 ps late to the slicer, and the other edges gave
  41 ps or more. With 16 bits of lead the worst edge was still the first
  compared bit, at 33.9 ps against 44.0 ps on the model (29.8 %). The
  decks start from zero, and VrefDQ climbs from 0.21 V at 1 ns to its
  level of 0.443 V only after about 3.5 ns at slow, while the ladder's
  taps charge through its resistors, so the first compared bits saw a
  VrefDQ up to 25 mV low. The decks then led with at least 24 bits, which
  put the first compared bit after VrefDQ had settled, at about 1 ns of
  simulation a read deck. The cause lay in the deck's start: only the
  ladder's top, the pump and VrefDQ got initial conditions, while the
  ladder's taps and the tree's inner nodes started at 0 V.
- Initial conditions on every tap, at the top's level times its share of
  the chain, did not hold. A 1.5 ns read deck at slow on the lane's codes
  (vref_code 57, the parameters of a slow lane run) put the bottom tap at
  0.11 V after 50 ps against 0.248 V and VrefDQ at 0.19 V against 0.444 V,
  the same as without them; with initial conditions on all 276 inner
  nodes of vref_dac from its own operating point the bottom tap still read
  0.13 V. Under uic the devices' own charge starts from zero, so a node
  that only devices and a small wire capacitor load falls back at once.
  Each read deck now holds every inner node of vref_dac and VrefDQ at the
  DAC's operating point at the deck's code (a 2 s dc run of vref_dac alone
  with its top at the settled level), through a conductance of 1 mS that
  falls to zero at 300 ps, before the DRAM drives at 400 ps. In the same
  1.5 ns deck VrefDQ then read 0.4433 V at 400 ps and 0.4442 V at 1.4 ns
  against 0.4440 V, and the read lead went back to 10 bits. Run alone at
  slow (``signoff sim signoff/lodq.toml lane --corner slow``, schematics),
  the lane carried 127 bits each way with no error, the read decks took
  9.4 to 9.65 ns against 11.0 to 11.15 ns, the sampling margin was 42.1 ps
  against 39.8 ps in the CI run with the 24-bit lead, and the model's
  margin error fell from 10.6 % to 4.3 %.

Time step
---------

At a 5 ps step the read strobe is not converged. The 64 stages of dqs_dly
each add a little error, and the strobe reaches the slicers several
picoseconds late. One read deck of 16 compared bits (7.65 ns, typical,
codes 10, 9, 57 and 50 from the logic) was run at three step limits, and
one write deck of 32 compared bits (9.7 ns) at two. The runs went side by
side on a machine loaded to about 8 processes, which raises CPU seconds by
about half against an idle one. Shifts are against the 1.25 ps run.

================================= ====== ========== ===== ============== ========
Read deck                         Points Iterations CPU s Strobe at the  Sampling
                                                          slicers        margin
================================= ====== ========== ===== ============== ========
5 ps                              2677   10943      517   +9.0 ps        39.3 ps
2.5 ps                            4146   15594      752   +2.2 ps        45.7 ps
2.5 ps, sources without           3078   12564      622   +2.9 ps        44.9 ps
breakpoints
1.25 ps                           7206   23482      1121  0              46.4 ps
================================= ====== ========== ===== ============== ========

The data path moves far less: rx_amp's output crossings move by 0.6, 0.1
and 0.2 ps in the same three runs, and the pad by 0.4, 0.1 and 0.2 ps.

========== ====== ========== ===== ========== ========== ========== ======== ==========
Write deck Points Iterations CPU s DQS at the DQS at the Eye at the Eye      Energy a
                                   DRAM pad   controller DRAM pad   width    bit
                                              pads
========== ====== ========== ===== ========== ========== ========== ======== ==========
5 ps       2752   12720      615   -9.996 ps  -7.385 ps  268.42 mV  0.696 UI 0.54668 pJ
2.5 ps     4648   19981      987   -10.038 ps -7.431 ps  269.31 mV  0.696 UI 0.54605 pJ
========== ====== ========== ===== ========== ========== ========== ======== ==========

The read decks therefore run at 2.5 ps, with sources that carry no
breakpoints, which saves a fifth of the Newton iterations for 0.8 ps of
strobe. The write figures move by 0.05 ps, 0.9 mV and 0.12 % between 5 and
2.5 ps, inside 1 ps, 2 mV and 1 %, so the writes stay at 5 ps with their
breakpoints.

Parity
------

The logic's word parity is 1 when the odd slicer, clocked by the rising
edge of ``strobe_b``, takes the bits that the DRAM launches at even
positions of its stream. An even position starts with a rising strobe edge
at the DRAM. Every read deck therefore starts its stream at an even
position, whatever its first compared bit, and the stream of decisions
starts with one of the even slicer, so the parity fixes whether the lag is
even or odd. A wrong parity gives about half the compared bits in error
(64 of 127 in the unit test, since a PRBS7 one position off differs from
itself in 64 bits).

CPU time
--------

The first lane spent about 6800 CPU seconds a corner, and the target is half
of that with the characterisation at a tenth of the lane or less. The
characterisation was brought from about 2800 to 440 to 540 CPU seconds by
dropping the two decks that settled the VrefDQ pump for 120 ns and taking
the pump's levels from short runs, which meets its tenth. The lane's own
CPU was not halved. These attempts were made and measured:

1. Each direction's 127 bits were split into decks run side by side, each
   with its own preamble of the bits before it. The wall time fell by
   about half, and the CPU rose by about a sixth, because every deck
   simulates its preamble again.
2. Looser solver tolerances saved about 12 % of the CPU of a deck. They
   were not kept, because the lane's figures must not follow the solver's
   tolerance.
3. Read sources without breakpoints saved a fifth of the Newton iterations
   on the read decks and moved the strobe by 0.8 ps. They are kept.

About nine tenths of the time goes to evaluating the devices of some 5200
transistors, at about four Newton iterations a time point and 300 to 400
points a nanosecond. The read decks need a 2.5 ps step because the strobe
through the 64 stages of dqs_dly lands 9 ps late at 5 ps, so the points
a bit cannot be halved without a different deck. The lane's CPU target
therefore stands in ``signoff/pending`` as lane_cpu.

Measured side by side on one machine of 8 cores, at the slow corner, with
other simulations loading it to 9 to 14 processes throughout: the first
lane (its last landed state before the split) took 6237 CPU seconds and
4385 s of wall time, and the lane of this state took 6811 CPU seconds and
2357 s, of which 536 CPU seconds were characterisation and 335 the
bring-up on the model.

4. The ladder hold of the read decks (see above) brought the read lead
   from 24 bits back to 10, and each read deck from about 11 ns to about
   9.5 ns. Run alone at slow on a quiet machine of 8 cores, the lane took
   4969 CPU seconds and 1253 s of wall time: 394 in characterisation, 245
   in the bring-up on the model, 1903 in the two write decks and 2402 in
   the three read decks. The first lane was not run beside it, so these
   figures are not side by side with its 6237.

5. The drivers and terminations hold groups of identical legs on the same
   nodes (five and two legs each way in each pod_drv, two and two in each
   pod_odt). The lane's decks and the characterisation's driver decks now
   fold each group into one leg whose elements carry the group's size as
   their multiplier, which takes 36 of the 54 legs, about 1300 of the
   lane deck's transistors, out of every evaluation. In the strobe gate
   bench the same folding moved the pads by under 2 uV and the strobe path
   by 0.001 ps. The figures and CPU of the lane with it are those of the
   CI run named in the README.

6. Every write deck held the idle receive path (vref_boost, vref_dac,
   dqs_dly, dqs_gate, both slicers and both des4, about 1950 devices with
   the legs folded) and every read deck the three idle serialisers, and
   both held zq_cal. Each deck now holds only what carries or loads its
   direction, and the blocks that leave it run in one idle deck of that
   direction on the same sources (see Decks by direction below).

With the strobe gate in the slice and the legs folded, the three read decks
at fast (dly_code 60) stopped at 0.51 ns under KLU with the time step too
small, and a copy ran on with ngspice's own sparse solver. The lane now runs
again without KLU any deck that KLU stops this way. It prints how many it ran
again (sparse_reruns) and the CPU of the stopped runs
(klu_stopped_cpu_seconds), which the deck CPU figures leave out and the
bench's cpu_seconds keeps.

Decks by direction
------------------

A write deck holds the three serialisers, the three drivers and
terminations, rx_amp and dqs_rx. A read deck holds the drivers with their
predrivers, the terminations and the whole receive path. Each pad therefore
keeps every leg of its driver and termination and the receivers' input
devices. The lane cuts both parts out of lodq_slice by block, and a net
between a block that stays and one that leaves must be named with the level
that it holds in that direction, so a changed slice stops the lane.

========= ======================================== ==========================
Direction Blocks that leave                        Nets held in the deck
========= ======================================== ==========================
write     vref_boost, vref_dac, dqs_dly, dqs_gate, VrefDQ at vss (rx_amp is
          both slicers, both des4, zq_cal          off with rx_en low)
read      the three ser4, zq_cal                   the predriver inputs at
                                                   vss (the legs stay off
                                                   with wr_en low)
========= ======================================== ==========================

The blocks that leave run in an idle deck of their own direction, on the
same sources, up to the end of the longest deck. The idle write deck holds
the rx_amp outputs at vdd and the dqs_rx output at vss, as they are with
rx_en low, and the idle read deck loads each serialiser with a copy of its
own predriver, which switches with the strobe pattern while wr_en is low.
The idle deck's charge over each deck's energy window joins that deck's
charge, supply by supply, so the energy rows count what the product draws.
The lane prints the idle decks' share as ``write_idle_energy_pj`` and
``read_idle_energy_pj``. The predrivers stand in both the read decks and
the idle read deck, so their leakage is counted twice, which overstates
the read energy.

The lane of commit 63f0445 and the lane with decks by direction ran side by
side at slow (``signoff sim signoff/lodq.toml lane --corner slow`` in two
checkouts, started together and both held to the same three processors of
a machine of 8 cores that other simulations loaded to 11 to 21 processes,
schematics). Every figure agreed to its fourth digit or closer: the read
eye 220.486 and 220.485 mV, the sampling margin 40.202 and 40.198 ps, the
write energy 0.355936 and 0.355938 pJ, the read energy 0.468666 and 0.468749
pJ. The idle decks' draw, 0.0053 pJ a bit on writes and 0.0131 pJ on
reads, is counted in both.

==================================== ============ ===============
CPU seconds at slow, side by side    Commit       Decks by
                                     63f0445      direction
==================================== ============ ===============
whole bench                          2378         1632
characterisation                     230          230
bring-up on the model                122          119
write decks (with the idle deck)     903          490 (50)
read decks (with the idle deck)      1112         779 (64)
wall seconds                         2758         2303
==================================== ============ ===============

A write deck took 452 CPU s with the whole slice and 218 s with its
direction alone, and a read deck 372 s against 236 to 248 s, with the same
time points and 6 % fewer Newton iterations.

Both idle decks run at the write decks' 5 ps. At slow the idle write deck
drew the same currents at 10 ps as at 5 ps within 0.3 % in 47 CPU s
against 106 s, and the side-by-side run above used 10 ps. At typical it
then stopped at 39 ps, during the supply ramp, with the time step too small
on ``zq_pu_try2``, under KLU and again on the sparse solver, so the lane at
typical ended without figures. It had stopped the same way at 20 ps at slow
on ``zq_en``. The idle write deck went back to 5 ps, where it ran at every
corner (80 CPU s at typical and fast).

With the idle write deck at 5 ps, the lane of this branch (commit 885a541)
ran at typical and fast, each beside the other on the same three
processors (schematics). Every row's figure equalled that of the CI run of
commit 695db56 at the digits the README gives, and the des4 word latency
was 7 edges in every deck at all three corners.

========================== ========= =========
CPU seconds                Typical   Fast
========================== ========= =========
whole bench                1588      1877
characterisation           174       188
bring-up on the model      97        91
write decks (idle deck)    528 (84)  554 (81)
read decks (idle deck)     780 (64)  870 (65)
stopped under KLU          0         165
========================== ========= =========

Word latency
------------

The read comparison fitted des4's word latency for each half of each deck
on its own. An odd des4 framed one word away from the even one then fitted
four edges apart and still gave no error, while the logic, which takes both
words on one edge, would pair bits eight unit intervals apart. Both halves
of every read deck must now fit the same latency, counted on each slicer's
own edges before the rclk edge that samples the word, or the comparison
stops, and the lane prints it as ``des4_word_latency``.

Counted instead in strobe cycles from the even edges, the transistor des4
holds in odd entry i the odd decision one unit interval before even entry
i (read deck 1 at slow, codes 24, 21, 58, 45, 0: even entries at 7042 to
7791 ps, odd entries at 6913 to 7663 ps). The model's ring-pointer des4
writes odd entry i one unit interval after even entry i, and the logic's
ring places even entry i before odd entry i. The transistor des4 is still a
shift register with word registers, so its pairing at the rclk edge differs
from the ring's, and the lane's comparison, which places every entry on its
own edge, does not see it. It belongs with the ring-pointer des4
(review_des4_ring in ``signoff/pending``).
