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

- The write FIFO held four words, dropped a push while full, and
  ``host_ready`` did not look at it. The word clock sees the read pointer two
  synchronisers late and the first word waits one slot, so a run of writes
  one word clock apart reaches four words in the FIFO as the word clock sees
  it. In the logic bench case write_runs on ``rtl/`` of commit 63f0445, runs
  of 5, 9 and 16 writes lost words at 10 of the 20 ``txclk`` phases, while
  every DRAM write command was still sent. The FIFO now holds eight words and
  ``host_ready`` falls while it is full, and the same case passed at every
  phase. The ``lodq_gear`` unit testbench saw at most four words over 20
  phases of 16-word runs.

- A pull-up search that ended at code 0 or code 31 in both phases was
  reported as an open ZQ resistor, so pull-up legs out of trim range at slow
  or fast read as a board fault, and both pull-down ends shared one cause.
  Since the legs hold code 0 weaker than 240 ohm at every corner, code 0 is
  now tried plain and swapped when both pull-up searches end there, and only
  a pad above VDDQ/2 in both trials is an open resistor. Each end of each
  leg has its own cause code, which took the cause field to five bits.

- A ZQ search kept running after its step timed out, and ``lodq_zq``
  ignored a start while busy. After a time-out in the pull-down step, the
  next bring-up's ZQ step took the old search's end, with the pull-up code
  found before. In the logic bench case zq_restart on ``rtl/`` of commit
  63f0445, the second bring-up at 100 degC kept pu_code 10, found at 25 degC,
  where 12 is right. The sequencer now stops the search when it fails, and a
  start always begins a new search, and the case passed.
