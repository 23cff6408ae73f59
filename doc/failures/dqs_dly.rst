dqs_dly design failures
=======================

- The first cut had 32 taps, 2-fin stages and loads switched at their
  bottom plate with nothing else on the foot. In an early form of the
  dqs_delay bench at typical, the first rising strobe edge after the
  operating point came out 44 ps later than the second one at code 0 (454
  against 410 ps). An idle load's foot rests at vss while its tap is high,
  so the first falling tap edge drives the foot below vss and the off switch
  conducts. A 2 Mohm resistor now sits across every load and keeps an idle
  load uncharged. The first and second edges then agree within 0.2 ps.

- Lines of 24, 28 and 48 taps, with three to six loads on a tap, lost the
  125 ps strobe pulse at code 127 in the dqs_delay bench at slow. The
  loaded taps took about 80 ps from 10 to 90 %, each stage trimmed the
  pulse a little, and the pulse was gone between tap 16 and tap 40. The
  line now has 64 taps with at most two loads each.

- A cut with two switches on each load and one shared switch for each
  column gave steps of 41, 41, 54 and 56 ps onto codes 16, 32, 64 and 96 in
  the dqs_delay bench at slow, against 2 to 4 ps inside a row. At every
  row change the shared net, with its own wire load, joined the feet of 15
  idle loads at once. Any pair of switches in series does the same,
  because the net between them carries a wire load too. Every load now has
  a single switch, driven by one of 7 coarse rows of 16 loads or by one of
  15 fine loads, and each fine load sits on a tap of the same parity and
  load count as the row load that replaces it at a row change.

- With 2-fin switches and stages of equal nmos and pmos fins, steps at
  slow grew from 4.2 ps near code 0 to 8.5 ps onto code 112, and rising and
  falling steps differed by up to 19 %. The switch resistance hid part of
  each load on lightly loaded taps, whose edges are fast, and the pmos is
  17 % weaker than the nmos at slow. The switches now have 4 fins and the
  stages 4 nmos and 5 pmos fins, which gave steps of 4.4 to 5.5 ps at slow
  away from tap 64.

- The step that adds a load to tap 64 was 6.8 ps at slow while its
  neighbours were near 5.3 ps, because tap 64 drove a 2-fin splitter
  inverter instead of a line stage. The first splitter stage is now the
  same as a line stage.

- With 2-fin splitter stages, the out pulse at slow was 8 ps narrower than
  the strobe pulse at code 0, while the line itself kept the width within
  1 ps. The splitter stages now have p wider than n and fanouts of 2 to 3,
  and the width changes by less than 3 ps at every corner.

- Without node sets, the operating point of the dqs_delay bench failed at
  fast and at typical for code 127, because Newton iteration from zero does
  not settle the 64-stage chain. The bench now sets every tap, foot and
  slicer latch to its level before the operating point. Once dqs_rx drove
  the line, every operating point at typical failed again, and the bench
  now also holds the receiver output low until the operating point is
  found.

- With a fixed 3 ps time step, the dqs_delay bench at fast read steps of
  0.25 and 0.43 ps at codes 1 and 4, where a 1 ps step gives about 2 ps,
  and read the insertion delay 9 ps long. The step now scales with the
  code 0 delay, which gives about 2 ps at fast and 3 ps at slow.

- The dqs_delay bench read every edge of its code sweep with a meas, and a
  meas that finds no crossing keeps the value of the last one that did.
  A code whose out pulse was lost would have taken the edge of the code
  before it, and nothing in the sweep checked that an edge was found. No
  run of the bench is known to have lost an edge (its typical run before
  the change had no failed meas).
  The sweep's measurement now sits in benches/dqs_delay_measure.spi, which
  the bench and the tests in tests/test_dqs_delay.py run alike. Every edge
  starts at -1 before its meas, a code counts only with all six edges found
  in their order, and the figures are printed only when every code has
  its delays.

- A first form of that guard tested the other plot's vector directly, as
  in ``if {$plotname}.tap_f lt 0``. ngspice 45 resolves such a name in
  ``let`` but not in ``if``, where it warns that the vector is not
  available and takes the condition as false, so the check never fired.
  The vector is now copied into the const plot with ``let`` and tested
  there.
