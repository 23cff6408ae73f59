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
