ZQ comparator and calibration
=============================

- The first zq_cmp drove the set-reset latch straight from the StrongARM
  outputs, through the unswap switches, and had no capacitance on the
  comparator inputs. The first cut of the zq_cmp testbench at typical put
  the decision threshold 1 to 3 mV above VDDQ/2 in both the plain and the
  swapped setting, and it moved with the time step. Two effects added up.
  The latch loads the two outputs unequally according to the state it
  holds, and the clock edge kicks the input pair gates back through source
  impedances that differ by an order of magnitude (120 ohm plus switches
  against the 2.5 kohm divider). Both offsets are tied to the signal rather
  than to a device of the pair, so the swap does not cancel them. Equal
  inverters now buffer the outputs ahead of the unswap switches, and 20 fF
  on each comparator input holds the kickback to a common-mode step. Decisions
  at 0.3 mV either side of VDDQ/2 are now right at every corner.

- The zq bench took about 250 CPU s a corner. Each of its 100 comparator
  decisions is a separate ngspice run, but starting the run and reading the
  deck cost under 0.02 s and the operating point 0.14 s. About 2 s of each
  went to the transient, which ran at the 2 ps print step from start to end
  (1356 time points a decision, idle clock phases included) because no
  maximum step was given. The decision decks and the zq_cmp testbench now
  cap the step at 5 ps. A bisection of the comparator threshold with its
  inputs behind 120 ohm kept it within 3 uV of the 2 ps value at every
  corner, and swapped with 36 mV on one device at slow and fast, while 8 ps
  moved it by 0.2 mV at fast and 10 ps by 1.3 mV. The old bench (commit
  63f0445) and the new one (commit 5623cc8) were run side by side with
  `signoff sim` at each corner on the schematics. They gave the same codes
  in all 20 searches, the same leg and curve figures and no stopped run, in
  252.0 against 115.6 CPU s at slow, 246.8 against 117.1 at typical and
  253.0 against 125.1 at fast. The zq_cmp testbench (commit 530dde6) went
  from 7.7 to 8.1 CPU s a corner to 3.6 to 3.9 for the whole `signoff sim`
  command, with the same decisions and clk_to_out within 0.2 ps.
