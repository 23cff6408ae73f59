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
