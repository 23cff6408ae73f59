Strobe gate
===========

``dqs_gate`` sits between the outputs of ``dqs_dly`` and the two slicer
clocks. While it is open it passes the delayed strobe to ``strobe`` and its
complement to ``strobe_b``. While it is closed it holds ``strobe`` low and
``strobe_b`` high, so the released strobe between reads and the controller's
own write strobe reach neither the slicers nor the des4 divider. The gate
runs from the strobe supply (``vdds`` in the slice).

Ports
-----

========== ========= ==================================================================
Port       Direction Meaning
========== ========= ==================================================================
in         in        delayed strobe, ``out`` of dqs_dly
inb        in        its complement, ``outb`` of dqs_dly
gate_en    in        gate request from the logic
rst_b      in        low clears the count and closes the gate
strobe     out       even slicer clock and des4 clock
strobe_b   out       odd slicer clock and odd des4 clock
closed     out       high while the gate is closed, the idle bias of dqs_rx
vdd, vss   supply    strobe supply and ground
========== ========= ==================================================================

Rule
----

The gate counts the falling edges of the delayed strobe that it passes. It
takes ``gate_en`` only while the delayed strobe is low and the count is zero,
and the count wraps at eight, one BL16 burst. A gate that is open therefore
runs whole bursts. After the eighth falling edge it takes ``gate_en`` again in
the low phase that follows, stays open for a seamless burst and closes
otherwise. The logic must hold ``gate_en`` high from before the first
preamble reaches the gate until the first falling edge of the last burst of a
train, and lower it before that burst's eighth falling edge.

Open and closed outputs are equal while the delayed strobe is low
(``strobe`` low, ``strobe_b`` high), and the gate changes state only then,
so no runt clock reaches a slicer. The rule does not depend on the level at
which the released strobe idles. A gate told to open while the strobe idles
high opens in the preamble, and one whose strobe idles low opens at once and
sees nothing until the first rising edge.

Circuit
-------

The outputs are a NAND of ``in`` with ``open`` and a NOR of ``inb`` with
``closed``, each followed by a driver of the size that dqs_dly used for the
slicer and des4 clocks. The strobe inputs take the device next to each
gate's output. The p stacks are wide enough that ``strobe`` and ``strobe_b``
cross within 0.3 ps of each other at every corner (probe on the gate alone,
ideal strobe pair with 15 ps edges behind 200 ohm, schematics). The gate adds
20 ps of delay at typical, 26 ps at slow and 16 ps at fast.

The count is a four-flop Johnson counter clocked by the gated ``strobe_b``,
so it moves only on falling edges that the gate passes. One flop changes at
each step, so its decode never passes through a false state. An ``arm``
latch, open while the strobe is high, holds whether the next falling edge
ends a burst (count seven) or the gate is closed. The ``open`` latch takes
``gate_en`` while the strobe is low and ``arm`` is set. Because ``arm`` is
frozen at the falling edge, the count's own change just after that edge
never reaches the latch enable. An enable from the live count would read
zero at the first falling edge of every burst, before the count moves, and
a ``gate_en`` already low would close the gate there.

``rst_b`` clears the four flops and ``open`` and sets ``arm``, so the gate
comes out of reset closed and ready to open. It must be low once after
power-up. In a probe of the gate alone at typical (ideal strobe pair,
schematics) with the count preset to 5, a reset gave 16 edges in each of
two seamless bursts at either idle level. Without it, the gate whose
strobe idled high passed a false rising edge after the second burst.

In the slice
------------

``lodq_slice`` places the gate between ``dqs_dly`` and the slicer and des4
clocks, with ``gate_en`` as a slice port and the slice's ``rst_b`` on the
gate's reset. The ``closed`` output (net ``gate_closed``) drives the
``idle`` input of dqs_rx, so the receiver carries its idle bias while the
gate is closed (section Idle bias).

The lane's read decks are one continuous read train, for which the logic
holds ``gate_en`` high from the word clock two before the one in which the
first strobe edge shows (doc/logic.rst) to the last burst. In a read deck
the first delayed edge reaches the gate 1 to 2 ns after the deck starts, so
that rise would fall before the start. The decks raise ``gate_en`` one UI
before ``rst_b`` rises and hold it high to the end, and the gate opens in the
first low phase of the delayed strobe after the reset release. The write decks hold ``gate_en`` low, and the
controller's own write strobe reaches neither the slicers nor des4. The fall
of ``gate_en`` inside a last burst is judged by the gate bench and by the
logic bench on the model, not by the lane.

The characterisation's strobe path and the ``dqs_drift`` bench run the gate
held open, so the strobe delay and drift that the model takes include it.
At fast, the path from the pads to the slicer clocks at code 64 grew from
457.4 to 467.1 ps and its drift over the supply and temperature range from
92.8 to 95.6 ps (``dqs_drift`` bench, schematics, the CI run of commit
7d0e910 against ``signoff sim`` on this state). Bring-up on the model at
fast moved the trained delay code from 64 to 60.

Bench
-----

The ``dqs_gate`` bench (``python3 -m lodq.gate``) runs one deck a corner.
The DRAM model's two strobe lines drive the strobe pads through their
channels, and each pad carries the slice's pod_odt termination and its
write driver (pod_drv), at the lane's leg codes. Three receive chains hang
on the same pads, each one dqs_rx, dqs_dly at the lane's delay code,
dqs_gate, two slicers and the even des4 with its divider. The odd des4 is
present as its clock buffer, since its divider is held in the slice. The
chains differ only in dqs_rx's input pair, which carries no shift, 36 mV on
``na_p`` or -36 mV on ``na_p``. Without the idle bias those shifts made the
released strobe idle at opposite levels, so both idle polarities were judged
in one run. Each dqs_rx now takes its bias from its own gate, and every
chain idles high (section Idle bias).

Each group of identical legs on the same nodes in pod_drv and pod_odt is
folded into one leg whose elements carry the size of the group as their
multiplier, five and two legs each way in a driver and two and two in a
termination. The deck then holds 3759 transistors instead of 4631. In the
runs of the figures below, against runs of the deck with every leg drawn at
the same corners (build/runs/gate_typ3, gate_slow3 and gate_fast3,
schematics), the pad voltages moved by less than 2 uV and the gate outputs
by less than 0.14 mV, and each figure that the bench prints other than CPU
came out the same.

========= ========== ========================
Corner    Leg codes  dqs_dly code
========= ========== ========================
typical   10, 9      46
slow      24, 21     45
fast      2, 1       60
========= ========== ========================

The codes are those that the logic found on the model in the lane runs of
the CI run of commit 695db56, with the gate in the slice. The figures below
were taken at the earlier codes 50, 48 and 64.

The sequence is:

1. reset released at 0.3 ns, with the pads released under termination,
2. a read of a lead-in burst and a judged burst, seamless, launched by the
   DRAM at 1.5 ns with a two-UI preamble and postamble,
3. the strobe released under termination for 4.35 ns at the DRAM's
   input, which leaves more than 32 UI at the controller pads,
4. one burst of write strobe from the controller's own drivers at 10.1 ns,
   with a two-UI preamble and a one-UI postamble, the controller's
   termination off and the DRAM's on up to the next word-clock edge
   (13 ns),
5. the same read again at 15.5 ns, and 1 ns more for the last edges to
   leave the delay lines (20.75 ns in all).

Word-clock edges fall every 2 ns from 1 ns. The DRAM launches each read a
quarter word after one, and ``gate_en`` rises on that edge and falls two
word clocks later, as the logic issues it for a strobe that arrives early
in its word clock. That fall lies inside the judged burst at the gate for a
strobe path from pad to gate shorter than 12 UI. The bench stops if, at the
gate, the fall is not inside the judged burst or the rise is not ahead of
the preamble. The second read's ``gate_en`` rises 2.5 ns after the write's
``wr_en`` falls, which leaves the delayed write strobe time to pass the gate
at the slow corner's longer delay.

Each burst's window at the gate runs from a quarter UI before its first
delayed rising edge to a quarter UI before the next burst's. The delayed
edge is found from the first pad rising edge of each read (strobe pad
differential through 0.1 V) and the first rising edge of ``in`` after it.
Every rising edge of ``strobe`` or ``strobe_b`` and every change of the two
divider flops of des4 outside the windows, from the reset release on, is
counted as a false edge or a step while closed.

Figures
-------

The figures below come from the schematics, from ``signoff sim
signoff/lodq.toml dqs_gate --corner NAME --out build/runs/fold_NAME`` at
commit 98dbfc4, with the three corners run side by side beside simulations of
other work, at a load average of 8 to 16 on the 8 cores of the machine.
Each edge and step count holds for all three chains.

============================== ======= ========== ========== ==========
Figure                         Limit   Typical    Slow       Fast
============================== ======= ========== ========== ==========
Slicer clock edges, closed     0       0          0          0
Divider steps, closed          0       0          0          0
Edges a read burst gets        16      16         16         16
Bursts not 8 plus 8 edges      0       0          0          0
Idle levels judged             2       2          2          2
CPU seconds                    900     954        877        1007
Newton iterations                      17709      16448      19442
============================== ======= ========== ========== ==========

The CPU row is missed at typical and fast in these runs. In the CI run of
commit 695db56 the same deck took 680, 593 and 888 CPU s at typical, slow and
fast, with every other figure as above, so the row met its limit there by
12 s at fast. It stays in the pending list until the bench is cut well below
the limit. Every run takes 4165 to 4168 time points, one each 5 ps, and costs 51.8 to
53.9 ms of CPU an iteration. Four read bursts, two reads of a lead-in and a
judged burst, were counted in each chain at each corner.

=========== ================================ ==================================
Chain       Released strobe at the gate      Strobe path, pad to gate (ps)
=========== ================================ ==================================
designed    low, low, low                    588.5, 837.3, 460.9
plus36      high, high, high                 583.7, 831.8, 457.1
minus36     low, low, low                    593.6, 843.7, 465.3
=========== ================================ ==================================

The entries of each cell are typical, slow and fast in that order. The
strobe path includes dqs_rx and dqs_dly at the lane's code, from the first
rising edge of a read at the controller pads (differential through 0.1 V)
to the gate's input.

Wire load doubled
-----------------

The bench was run again at each corner with the wire load on every local
net doubled to 0.30 fF, as the Makefile's ``wires`` target does it, by
``signoff sim signoff/lodq.toml dqs_gate --corner NAME -D
estimates=circuits/estimates_wires.spice --out build/wires_gate_NAME`` on
this state (schematics). The three corners ran side by side beside 12 other
simulations, at a load average of 13 to 16.

============================== ======= ========== ========== ==========
Figure at 0.30 fF              Limit   Typical    Slow       Fast
============================== ======= ========== ========== ==========
Slicer clock edges, closed     0       0          0          0
Divider steps, closed          0       0          0          0
Edges a read burst gets        16      16         16         16
Bursts not 8 plus 8 edges      0       0          0          0
Idle levels judged             2       2          2          2
CPU seconds                    900     840        825        899
Newton iterations                      16856      15904      18013
============================== ======= ========== ========== ==========

=========== ================================ ==================================
Chain       Released strobe at the gate      Strobe path at 0.30 fF (ps)
=========== ================================ ==================================
designed    low, low, low                    653.2, 940.7, 500.2
plus36      high, high, high                 648.3, 935.0, 495.6
minus36     low, low, low                    658.3, 947.4, 505.1
=========== ================================ ==================================

The strobe path grows by 11 % at typical, 12 % at slow and 8.5 % at fast.
The slower edges need 3 to 7 % fewer Newton iterations, and an iteration
cost 49.8 to 51.9 ms of CPU in these runs, so each corner met its CPU row,
fast by 0.7 s. At slow the start-up wave of the delay lines leaves the gate
inputs at 0.959 ns, 41 ps before the first ``gate_en`` rises, and the last
falling edge of the second read reaches them 117 ps before the run stops.

The ``dqs_idle`` and ``gate_count`` benches and the ``dqs_rx`` bench's idle
headroom row came after those runs. They were run at 0.30 fF on their own,
by ``signoff sim signoff/lodq.toml BENCH --corner NAME -D
estimates=circuits/estimates_wires.spice`` (runs wires_idle_NAME,
wires_count_NAME and wires_new_NAME, schematics), and every one of their
rows holds at every corner.

============================== ======= ========== ========== ==========
Figure at 0.30 fF              Limit   Typical    Slow       Fast
============================== ======= ========== ========== ==========
dqs_idle edges and steps       0       0          0          0
dqs_idle gate opens, preamble  1       1          1          1
Biased edges of a read                 4          6          2
Bias-on rising edge early, ps          13.4       16.4       11.3
Bias-on falling edge late, ps          19.5       23.7       17.0
gate_count edges and steps     0       0          0          0
gate_count edges a burst       16      16         16         16
gate_count idle levels         2       2          2          2
Judged burst arrival, ps               940.7      1239.8     783.9
dqs_rx idle headroom, mV       54      65.3       80.9       67.0
============================== ======= ========== ========== ==========

At 0.30 fF the dqs_idle bench first stopped at slow before the first
delayed edge after the preamble had passed the gate, so its run was
lengthened by 350 ps, and gate_count first placed its early fall from the
arrivals at 0.15 fF, 66 ps ahead of the burst at slow, which led to its probe
deck (doc/failures/dqs_gate.rst).

Idle bias
---------

Between reads the termination pulls both strobe pads to VDDQ, and dqs_rx
sees 0 V of input. Its trip lies within a few millivolts of that level, so
a part near the middle of its 12 mV sigma would rest between the rails and
could chatter. While the gate is closed, its ``closed`` output raises the
``idle`` input of dqs_rx, which draws a copy of the receiver's reference
current, two thirds of its input tail, from ``npath_n``. The trip then
moves well below 0 V and the released strobe rests with the receiver output
high. When the gate opens, ``closed`` falls and the bias is removed. A
dummy switch and source load ``npath_p`` as the bias devices load
``npath_n``. With the bias off they add 0.7 to 1.1 ps to the receiver's
delay (doc/failures/dqs_rx.rst).

The ``dqs_rx`` bench finds the trip from a dc sweep of the pad difference
at the common mode VDDQ, with the bias off and on. Its row asks for the
trip with the bias on to lie at least 54 mV (4.5 sigma of the input pair)
below 0 V, so that every part within 4.5 sigma idles high.

================================ ========== ========== ==========
Figure (mV)                      Typical    Slow       Fast
================================ ========== ========== ==========
Trip, bias off                   -3.74      -7.45      -2.21
Trip, bias on                    -65.34     -80.94     -67.04
Trip shift of the bias           61.60      73.48      64.83
================================ ========== ========== ==========

The figures come from the schematics, from ``signoff sim signoff/lodq.toml
dqs_rx --corner NAME --out build/runs/rx_NAME`` on this state.

Idle bench
----------

The ``dqs_idle`` bench (``python3 -m lodq.idle``) runs the strobe pads
released under the controller's termination (pod_odt at the lane's pull-up
code) with the DRAM's strobe lines and channels on them, undriven and with
their termination off. Three receive chains as in the gate bench (dqs_rx,
dqs_dly at the lane's code, dqs_gate, both slicers, the even des4 and the
odd one's clock buffer) hang on the pads, each dqs_rx biased from its own
gate. Before the transient, two dc sweeps of dqs_rx at the released common
mode find the threshold shift on ``na_p`` that puts each chain's trip,
without the bias, at -1 mV, 0 V or 1 mV of input, and the bench stops if
the trip reached is more than 0.1 mV from its aim.

Seeded white noise of 2 mV rms, one sample each 25 ps and interpolated
between them, is added to the true pad ahead of every receiver. ngspice's
trnoise source cannot be seeded, so the noise is a piecewise-linear source
drawn from NumPy's generator with seed 1. The reset is released at 0.3 ns,
and the closed gate is judged over 34 UI from 1.2 ns, once the start-up
wave of the delay lines has passed. ``gate_en`` then rises, and the DRAM
drives a two-UI preamble and one strobe pulse. Every rising edge of
``strobe`` or ``strobe_b`` and every change of the two divider flops from
1.2 ns to the gate's opening is counted. A chain idles high when its dqs_rx
output stays above 0.8 VDD over the 34 UI. The gate opens in the preamble
when ``closed`` falls after the delayed strobe has fallen and before its
next rise, which must reach ``strobe`` within half a UI.

The figures below come from the schematics, from ``signoff sim
signoff/lodq.toml dqs_idle --corner NAME --out build/runs/idle3_NAME`` on
this state. Each edge, step, level and opening holds for all three chains,
and entries of three numbers are the -1 mV, 0 V and 1 mV chains in that
order.

================================== ======= ===================== ===================== =====================
Figure                             Limit   Typical               Slow                  Fast
================================== ======= ===================== ===================== =====================
Slicer clock edges, closed         0       0                     0                     0
Divider steps, closed              0       0                     0                     0
dqs_rx output idling high          1       1                     1                     1
Gate opens in the preamble         1       1                     1                     1
CPU seconds                        300     132                   118                   156
Planted shift on na_p (mV)                 -2.74, -3.73, -4.73   -6.38, -7.37, -8.36   -1.21, -2.21, -3.21
Trip reached, bias off (mV)                -1.00, 0.00, 1.00     -1.01, -0.01, 0.99    -1.00, 0.00, 1.00
Trip with the bias on (mV)                 -62.2, -61.1, -60.0   -73.5, -72.3, -71.2   -65.6, -64.4, -63.2
Lowest dqs_rx output, idle (V)             0.699                 0.663                 0.734
Gate opening to first edge (ps)            236.2 to 236.9        209.6 to 210.3        254.1 to 254.5
Bias still on after the first edge         338 ps                609 ps                196 ps
Rising edge early with the bias            12.0 ps               14.9 ps               10.4 ps
Falling edge late with the bias            17.5 ps               20.9 ps               15.5 ps
================================== ======= ===================== ===================== =====================

The deck of the typical run was also run once in plain ngspice with the
``idle`` input of every dqs_rx tied low (build/probe/nobias, schematics).
The receiver outputs then sat between the rails and crossed half the supply
8, 34 and 6 times over the 34 UI in the -1 mV, 0 V and 1 mV chains. The
closed gates passed no edge, but the gates of the 0 V and 1 mV chains opened
on that chatter 56 ps after ``gate_en`` rose, a nanosecond ahead of the
preamble, which is the failure of design review finding 29.

Note that the gate opens on the delayed strobe, so the bias is removed a
strobe path delay after the preamble reaches dqs_rx. The first rising edge
of a read left dqs_rx the time in the row "Bias still on after the first
edge" before the gate opened, and every edge within that time passes the
receiver with the bias on. Two bare receivers at the designed trip on the
same pads, one biased and one not, give the cost of each such edge. The
first three edges of a read train at typical, five at slow and two at fast
reach the slicers with that error.

The ``dqs_gate`` bench was run once with the bias, at typical, by ``signoff
sim signoff/lodq.toml dqs_gate --corner typical --out
build/runs/gate_typical`` on this state (schematics). Every edge and step
count came out as before in each chain. The strobe path from pad to gate,
which the bench takes from the first rising edge of a read, fell from
588.5, 583.7 and 593.6 ps to 577.3, 572.9 and 581.7 ps in the designed,
plus36 and minus36 chains, because that edge passes dqs_rx with the bias
on. All three released strobes idled high, so the bench judged one idle
level against its row of two. The run took 415 CPU s.

Count bench
-----------

The ``gate_count`` bench (``python3 -m lodq.gate_count``) judges the
gate's rule on where ``gate_en`` falls in the last burst (design review,
finding 36). It runs the pads of the gate bench without a write, and the
first read of the gate bench, a lead-in and a judged burst, to 7.15 ns. Four
receive chains hang on the pads, each with its own ``gate_en``, which rises
a quarter word before the DRAM's launch and falls after the judged burst's
first rising edge at the gate by the time in the table. The judged burst's
eighth falling edge follows that rising edge by 15 UI. The arrival of that
edge at the gate, from the DRAM's launch, comes from a first deck with one
unshifted chain and the same read, run up to 1.8 ns after the launch. The
bench stops if a fall then misses its place against the edges that the
second deck measures. The runs below placed the falls from per-corner
arrivals taken from the gate bench (872.9, 1132.5 and 742.6 ps), which at
0.30 fF of wire load put the early fall up to 66 ps ahead of the burst, so
the probe deck replaced them.

========= ================== =============================================
Chain     gate_en falls      Place that the bench requires
========= ================== =============================================
early     40 ps after        within half a UI after the first rising edge
middle    1000 ps after      1 to 14 UI after it
late      1815 ps after      within the UI before the eighth falling edge
low       1000 ps after      1 to 14 UI after it
========= ================== =============================================

The low chain carries a shift of -120 mV on ``na_p`` of dqs_rx, which by
the trips of the dqs_rx bench puts its biased trip about 55, 39 and 53 mV
above 0 V at typical, slow and fast, so that its released strobe idles low
and the gate's opening at once on a low idle is judged. Its released level
is taken at the gate inputs 100 ps before the DRAM's enable reaches them on
its own path. A shift of -150 mV lengthened that chain's path at slow by
270 ps, past the end of the run, and was given up. The gate bench's chains all idle high with the
bias, and its own row on idle levels stands in the pending list.

Each chain's bursts, false edges and divider steps are counted as in the
gate bench. The figures below come from the schematics, from ``signoff sim
signoff/lodq.toml gate_count --corner NAME --out build/runs/count3_NAME`` on
this state, the three corners side by side.

============================== ======= ========== ========== ==========
Figure                         Limit   Typical    Slow       Fast
============================== ======= ========== ========== ==========
Slicer clock edges, closed     0       0          0          0
Divider steps, closed          0       0          0          0
Edges a burst gets             16      16         16         16
Bursts not 8 plus 8 edges      0       0          0          0
Idle levels judged             2       2          2          2
CPU seconds                            283        238        294
============================== ======= ========== ========== ==========

Each count holds for all four chains. At every corner the falls landed 38
to 41 ps, 998 to 1001 ps and 1813 to 1816 ps after the judged burst's first
rising edge in the early, middle and late chains, and the low chain's
released strobe idled low.

Not covered yet
---------------

A start with the count preset to five, which shows that ``rst_b`` clears
the count, was run only in a probe of the gate alone. Holding the count
flops at five through bench sources in the count deck stopped it with the
time step too small about where the hold let go, with KLU and without it.
The setup, hold and release crossing of finding 37 and the judged burst's
bits at des4's outputs (finding 40) are not built.
