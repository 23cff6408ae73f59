rx_amp design failures
======================

- A single stage with its outputs at the slicer common mode
  cannot reach a gain of 4 at vref 0.75 V and the slow corner. A device sweep
  at slow showed that an nmos_lvt with its gate at 0.75 V and its drain at
  0.47 V has a gm/gds of 3.5 at most, before any load. A resistor load in the
  0.2 V left below 0.665 V gives an input stage gain of 1.35 at best. The
  amplifier was split into an input stage whose n path drains sit near
  0.55 V, a second stage that sums the n and p paths, and an output stage
  that sets the common mode.

- The first cut had 12 fins in each device of the output pair. Their gate
  load on mid put the second-stage pole near 5.5 GHz, and the ac sweep at
  slow gave 4.6 GHz at vref 0.48 V, too little margin for the doubled wire
  loads. The pair was cut to 6 fins (4 uA per fin). The final design gives
  5.6 GHz at slow, and 4.8 GHz with doubled wire loads.

- Raising the n path load resistors from 14k to 20k, to lower the offset
  share of the second-stage pair, dropped the gain at vref 0.75 V and slow to
  3.9, because the n path drains fall into triode. The value 15.5k keeps
  gain_high at 7.2 at slow with a second-pair share of 4.9 mV.
