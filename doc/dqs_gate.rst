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
closed     out       high while the gate is closed, for an idle bias of dqs_rx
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
strobe idled high passed a false rising edge after the second burst. The
``closed`` output is not used in the slice yet. Its driver keeps the two
fins it was given for the idle bias, because the bias switch was one fin of
its ten fins of load, the NOR's nine remain, and ``closed`` must settle
within the low phase in which the gate opens.

In the slice
------------

``lodq_slice`` places the gate between ``dqs_dly`` and the slicer and des4
clocks, with ``gate_en`` as a slice port and the slice's ``rst_b`` on the
gate's reset. The ``closed`` output is left unconnected (net
``gate_closed``) until dqs_rx takes an idle bias.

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
on the same pads, each one dqs_rx, dqs_dly with its own delay code,
dqs_gate, two slicers and the even des4 with its divider. The odd des4 is
present as its clock buffer, since its divider is held in the slice. The
chains differ in dqs_rx's input pair, which carries no shift, 36 mV on
``na_p`` or -36 mV on ``na_p``. Those shifts make the released strobe idle at
opposite levels, so both idle polarities are judged in one run.

Read centring takes the centre of the first error-free window that leaves
the drift room D + k s to both ends of the 0 to 127 code range, so the
logic can train any code from the room up to 127 less the room. The
designed chain runs at the code that the logic trained in the lane, and the
two shifted chains run at the two ends of that span. The ends change
places at slow, so that each idle polarity meets each end at some corner.

========= ========== =========== ========= ============ ============
Corner    Leg codes  Drift room  designed  plus36       minus36
========= ========== =========== ========= ============ ============
typical   10, 9      42          46        42           85
slow      24, 21     33          45        94           33
fast      2, 1       46          60        46           81
========= ========== =========== ========= ============ ============

The trained codes and the drift room are those of the lane with the gate
in the slice, from the logic's bring-up on the model in the CI run of
commit 695db56. A fourth chain costs
about a quarter of the deck's CPU, so the shifted chains are not run at the
trained code and the designed chain is not run at the ends.

Each group of identical legs on the same nodes in pod_drv and pod_odt is
folded into one leg whose elements carry the size of the group as their
multiplier, five and two legs each way in a driver and two and two in a
termination. The deck then holds 3759 transistors instead of 4631. In the
runs of the figures below, against runs of the deck with every leg drawn at
the same corners (build/runs/gate_typ3, gate_slow3 and gate_fast3,
schematics), the pad voltages moved by less than 2 uV and the gate outputs
by less than 0.14 mV, and each figure that the bench prints other than CPU
came out the same.

The sequence is:

1. reset released at 1.3 ns, with the pads released under termination,
2. a read of a lead-in burst and a judged burst, seamless, launched by the
   DRAM at 1.5 ns with a two-UI preamble and postamble,
3. the strobe released under termination for 4.35 ns at the DRAM's
   input, which leaves more than 32 UI at the controller pads,
4. one burst of write strobe from the controller's own drivers at 10.1 ns,
   with a two-UI preamble and a one-UI postamble, the controller's
   termination off and the DRAM's on up to the next word-clock edge
   (13 ns),
5. the same read again at 15.5 ns, and 1 ns more (1.5 ns at slow) for the
   last edges to leave the delay lines (20.75 ns in all, 21.25 ns at slow).

The uic start sends a wave down each delay line. At slow on code 94 it
leaves the gate input at 1.09 ns, after the first ``gate_en`` rises at
1 ns, so the reset is held until 1.3 ns, as the lane's read decks release
it after ``gate_en`` rises.

Word-clock edges fall every 2 ns from 1 ns. The DRAM launches each read a
quarter word after one, and ``gate_en`` rises on that edge and falls two
word clocks later, as the logic issues it for a strobe that arrives early
in its word clock. That fall lies inside the judged burst at the gate for a
strobe path from the DRAM's launch to the gate shorter than 12 UI. A read
of a chain whose ``gate_en`` does not rise ahead of the preamble at the
gate, or does not fall inside the judged burst, is counted as a miss. The
second read's ``gate_en`` rises 2.5 ns after the write's ``wr_en`` falls,
which leaves the delayed write strobe time to pass the gate at the slow
corner's longer delay.

Each burst's window at the gate runs from a quarter UI before its first
delayed rising edge to a quarter UI before the next burst's. The delayed
edge is found from the first pad rising edge of each read (strobe pad
differential through 0.1 V) and the first rising edge of ``in`` after it.
Every rising edge of ``strobe`` or ``strobe_b`` and every change of the two
divider flops of des4 outside the windows, from the reset release on, is
counted as a false edge or a step while closed. A read whose delayed strobe
does not rise 1 to 16 UI after the pad edge gets no windows, so its bursts
count no edges and every edge in it counts as closed.

The released strobe is judged by its distance from the nearer rail, in
percent of ``vdd``, at the gate input. It is read halfway between the first
read's postamble and the write, where the bench also takes the chain's idle
level, and over each span in which the gate can open ahead of a read, from
the later of the rise of ``gate_en`` and the reset release to a UI before
the DRAM's driver, which turns on a UI ahead of the preamble, can reach the
gate. The largest distance must be 20 % or less, and
a chain further off than that has no idle level and does not count toward
the two idle polarities.

The deck runs under KLU, and at fast on ngspice's own sparse solver, where
KLU stops it at 8.02 ns. A deck that KLU stops with the time step too small
runs again on the sparse solver. The bench prints the transient's Newton
iterations and time points from ngspice's ``rusage`` lines, summed over
its runs, and its CPU seconds. The iterations bound its
work. Each one evaluates every device, and the CPU that one takes follows
the load of the machine.

Figures
-------

The figures below come from the schematics, from ``signoff sim
signoff/lodq.toml dqs_gate --corner NAME --out build/final_NAME`` on this
branch (commit 341c0db at typical and slow, 2ddf7c4 at fast, with the same
deck and judge), two corners at a time beside simulations of other work, at
a load average of 13 to 15 on the 8 cores of the machine. The decks at typical and
slow ran under KLU and the one at fast on the sparse solver. Each edge and
step count holds for all three chains. Earlier runs of the same deck gave
the same figures other than CPU.

================================== ======= ========== ========== ==========
Figure                             Limit   Typical    Slow       Fast
================================== ======= ========== ========== ==========
Slicer clock edges, closed         0       0          0          0
Divider steps, closed              0       0          0          0
Edges a read burst gets            16      16         16         16
Bursts not 8 plus 8 edges          0       0          0          0
Idle levels judged                 2       2          2          2
Reads with gate_en misplaced       0       0          0          0
Off rail, designed chain (%)       20      26.0       0.004      0.003
Off rail, plus36 chain (%)         20      0.002      0.002      0.003
Off rail, minus36 chain (%)        20      0.61       0.56       0.63
Newton iterations                  41000   17759      16632      19481
Time points                                4165       4265       4166
CPU seconds                                391        368        448
================================== ======= ========== ========== ==========

=========== ================== ======================= =====================
Chain       Delay code         Released strobe at the  Strobe path, pad to
                               gate                    gate (ps)
=========== ================== ======================= =====================
designed    46, 45, 60         between, low, low       574.6, 820.3, 453.2
plus36      42, 94, 46         high, high, high        557.6, 1094.7, 420.6
minus36     85, 33, 81         low, low, low           716.8, 762.1, 504.5
=========== ================== ======================= =====================

The entries of each cell are typical, slow and fast in that order. The
strobe path includes dqs_rx and dqs_dly at the chain's code, from the first
rising edge of a read at the controller pads (differential through 0.1 V)
to the gate's input. Four read bursts, two reads of a lead-in and a judged
burst, were counted in each chain at each corner.

The designed chain misses its released-strobe row at typical. Its delayed
strobe idles low after the first read and trips high at 7.927 ns, as the
released pad difference settles through the receiver's trip, and the bench
reads it 2 ps earlier at 0.182 V. The trip is one clean edge while
``gate_en`` is low, and no clock edge or divider step follows it. The same
trip comes at 8.024 ns at slow and 7.968 ns at fast, after the reading, and
every chain sat within 0.7 % of a rail wherever the gate could open. The
miss stands in the pending list (dqs_gate design failures, Lane codes and
the idle bias).

The released strobe's trip comes 1.68 ns after the last falling edge of the
read reaches the gate at typical, where the model takes about 420 ps. A
train that follows another after two word clocks still sees ``gate_en``
rise after it, by about 0.8 ns.

Wire load doubled
-----------------

The bench was run again at each corner with the wire load on every local
net doubled to 0.30 fF, as the Makefile's ``wires`` target does it, at the
delay codes 50, 48 and 64 in all three chains and with the CPU row of that
state, by
``signoff sim signoff/lodq.toml dqs_gate --corner NAME -D
estimates=circuits/estimates_wires.spice --out build/wires_gate_NAME`` at
commit 98dbfc4 (schematics). It was not run again at the codes above. The three corners ran side by side beside 12 other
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

Not covered yet
---------------

The bench lowers ``gate_en`` at one place in the judged burst, and the
cases early and late in the burst (design review, finding 36) were run only
in a probe of the gate alone with an ideal strobe pair. There ``gate_en``
fell 20 ps after the judged burst's first rising edge, in its middle, or
20 ps before its last falling edge, and every case gave 8 rising and 8
falling edges a burst at every corner and at either idle level. The setup,
hold and release crossing of finding 37, the idle bias of finding 38 in the
slice and the judged burst's bits at des4's outputs (finding 40) are not
built. The shifted chains are not run at the trained code, nor the designed
chain at the ends of the codes that centring can take.
