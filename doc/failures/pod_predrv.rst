pod_predrv failures
===================

- The first cut sized each output nor with a stacked pull-up of 4 fins and
  pull-downs of 2 fins. Its rise and fall were about equal, so the
  ``pod_predrv`` bench at typical found the pull-up and pull-down outputs
  overlapping by 2.1 ps. The pull-downs were widened to 4 fins, the stack
  was cut to 3 fins and its data device was moved to the supply end. The
  outputs now turn on 2.9 to 6.3 ps after the opposite side has turned off.

- With a pass gate of 3 p fins in the complement branch, the complement
  rose late at the slow corner, and the ``pod_predrv`` bench there measured
  2.2 ps between the pull-up and pull-down turn-off delays. The p side was
  widened to 4 fins, which brought the skew to 1.3 ps at slow and below
  0.4 ps at the other corners.

- The ``pod_predrv`` bench took about 43 CPU s a corner. Its ``.tran 1p
  6.4n`` left ngspice a largest step of 1 ps, and every step was that
  largest step, so the run cost 6552 time points and 16216 Newton
  iterations at slow, nearly all of it in device evaluation. The step is now
  capped at 2 ps, which gives 3337 time points and 8471 iterations. The old
  bench (commit 63f0445) and the new one (commit e986290) were run side by
  side with ``signoff sim`` at every corner on the schematics, in 42.9
  against 24.6 CPU s at slow, 43.8 against 24.8 at typical and 42.2 against
  25.8 at fast, and no run stopped. predrv_skew went from 1.278, 0.285 and
  0.398 ps to 1.242, 0.259 and 0.390 ps (slow, typical, fast),
  predrv_nonoverlap from 6.332, 4.069 and 2.924 ps to 6.378, 4.145 and
  2.956 ps, predrv_modes stayed at 0 and the energy rose by 0.23 % at most.
  The din-to-output delays grew by 0.13 ps at most. Note that
  predrv_nonoverlap grows with the step at every corner and predrv_skew
  shrinks with it at slow and typical, so the 2 ps cap favours both rows, by
  0.08 ps at most. A 0.5 ps cap sat within 0.016 ps of the 1 ps bench on
  predrv_skew and 0.025 ps on predrv_nonoverlap.
