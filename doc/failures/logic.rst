Logic design failures
=====================

- The first build of the quarter-placed ``gate_en`` took the first strobe
  edge from every training train, as the word-clock gate had done. The
  logic bench case launch_sweep then failed on lanes 3, 4 and 6, which idle
  low, in the read after a host write at every one of the four launch
  delays. A probe of the run showed one train of the VrefDQ sweep at a point
  outside the eye whose first zero came seven word clocks late (first edge
  267 steps of 125 ps against 167). The next train's ``gate_en`` therefore
  rose 8 ns after its first edge, the gate opened mid-burst, and its count of
  eight stayed out of step with the bursts. Since a lane idling low gives no
  strobe edge between reads, the gate then stayed open after every train and
  passed the first edges of the controller's own write strobe to des4, which
  moved the ring pointer. The sweep now takes the first edge only from
  trains that passed their check, and the same case passed with no change
  of ``gate_en`` inside the model gate's setup and hold band.
