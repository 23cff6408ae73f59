Lane
====

- The first behavioural lane showed 43 write errors. The write stimulus
  launched a txd word every 1 ns, the read word period, instead of every
  500 ps, so each word went out twice. The write word period is now four
  unit intervals.
- The first behavioural read showed 28 errors with every odd bit right.
  The comparison took the even word as the earlier bit of each pair, but
  which slicer sees the earlier bit depends on the strobe delay. Both
  pairings are now tried and the one that matches is printed as
  read_parity, as the logic's trained parity bit will choose it.
- The first transistor lane spent about 60 s on each operating point, in
  gmin stepping around the pump's capacitor-only nodes, and 100 s for each
  nanosecond at a 1 ps step. The full decks now start from zero with the
  supplies ramped over 50 ps (uic), take a 5 ps step limit and use KLU, which
  brought a nanosecond to about 40 s at typical. Without the ramp the fast
  corner stopped at 15 ps with a time step too small on ck_i.
- With uic and an initial condition on the ladder top alone, the read at
  typical showed 34 errors and VrefDQ at 0.31 V, because the pump's 20 pF
  reservoir started at 0 V and pulled the top down through its filter. The
  reservoir now starts at its settled level from the DAC characterisation.
- The first strobe characterisation unwrapped the strobe offset between
  codes 32 apart, about 108 ps of delay, which is more than half a unit
  interval, so the typical corner read a delay that shrank with the code. The
  delay is now taken from the first strobe edge at the pad to the first edge
  out of the line, which fixes it without the ambiguity of a strobe period.
- The chosen delay code leaves the slicer clock 11 to 26 ps late of the
  middle of the data eye (lane at the three corners in CI). The centre is
  taken from a short run with a first-guess VrefDQ and a pattern of long runs,
  and interpolated between measured codes, so it does not see the PRBS eye.
  The lane still reads 127 bits without error at every corner, and the
  logic's training on errors will replace this characterisation.
