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
