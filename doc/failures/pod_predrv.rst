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
