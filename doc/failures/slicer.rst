Slicer design failures
======================

- The first cut drove a NAND set-reset latch straight from the StrongARM
  output nodes. The slicer bench at the typical corner gave 8 wrong
  decisions out of 32, all in the half at 0.55 V common mode and all in
  favour of the previous decision. The gate capacitance of the NAND inputs
  depends on the state the latch holds, so the output node on the side of
  the last decision was loaded more and fell more slowly, which acted as
  hysteresis above 10 mV. The fix places a one-fin inverter on each output
  node, whose input load is the same on both sides at every decision, and
  drives a NOR set-reset latch from the two inverters. The bench then gave
  no error at any corner, and a slow input ramp at 0.45 V in a scratch deck
  placed the threshold at 0 mV within its 0.5 mV step in both directions.

- The slicer bench took 81 to 85 CPU s a corner with its step capped at
  0.5 ps. Nearly every step the run took was that cap (16898 time points and
  48079 Newton iterations at slow), and device evaluation took nine tenths
  of the time, most of it in the des4 that loads the output (396 of the 419
  transistors). The cap is now 0.75 ps with the figures still read on the
  0.5 ps grid, which gives 11420 time points and 33155 iterations at slow.
  The same deck with grid and cap at 0.25 ps put clk_to_q 0.001, 0.005 and
  0.010 ps from the 0.5 ps bench (slow, typical, fast), which is taken as
  its noise. The 0.75 ps cap moved it by 0.003, 0.006 and 0.009 ps, whereas
  a 1 ps cap moved it by up to 0.022 ps and a 2 ps cap by 0.052 ps at slow.
  Run side by side with ``signoff sim signoff/lodq.toml slicer`` at every
  corner on the schematics, commit 63f0445 and commit 7e87f85 took 85.4
  against 58.6 CPU s at slow, 81.8 against 56.0 at typical and 81.2 against
  55.2 at fast. Both made 32 decisions with no error, and no run stopped.
  clk_to_q went from 65.261, 47.948 and 36.999 ps to 65.263, 47.955 and
  37.008 ps. The energy per decision moved by 0.011 % at most and the clock
  energy by 0.002 %, against 0.05 to 0.08 % and 0.01 % between the 0.25 ps
  and 0.5 ps decks.
