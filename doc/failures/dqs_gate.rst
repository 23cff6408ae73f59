dqs_gate design failures
========================

- The first plan enabled the ``open`` latch from the live count (strobe low
  and count zero). Working the first falling edge of a burst through the
  netlist showed that the count still reads zero for the clock-to-output
  time of its flops after that edge, so the latch opened for about that
  long at every burst's first falling edge. With ``gate_en`` already low in
  the last burst, as the logic may lower it right after the burst's first
  rising edge, the gate would close after one falling edge. Nothing was
  simulated in this form. The enable now comes from the ``arm`` latch,
  which is open while the strobe is high and holds whether the next falling
  edge ends a burst.

- In the first sizing the NAND had 2-fin pull-ups and the NOR 4-fin series
  pull-ups and 2-fin pull-downs. A probe of the gate alone with an ideal
  strobe pair (15 ps edges behind 200 ohm) gave 3.7 ps at typical, 5.2 ps
  at slow and 2.9 ps at fast between the rise of ``strobe`` and the fall of
  ``strobe_b``, above the 3 ps that dqs_dly itself is allowed. The p stacks
  were too weak beside the n side. The NAND pull-ups are now 3 fins, the
  NOR pull-ups 6 fins in series and its pull-downs 3 fins, with a 3-fin
  dummy inverter on the NAND output to match the counter clock on the NOR
  output. The same probe then gave 0.1, 0.3 and 0.1 ps.

- The first bench deck ran 22.2 ns at a 2.5 ps step and carried both ser4
  of the write strobe and both des4 of every chain, about 6600 devices. A
  copy of it stopped at 3 ns took 361 CPU s at typical on a machine loaded
  to 12 processes on 8 cores, and the whole deck was stopped after 16 CPU
  minutes without finishing. The deck now runs at a 5 ps step, since it
  only counts edges, a bench source at the predriver inputs stands in for
  the two ser4 outputs, the odd des4 (whose divider the slice holds) is
  present as its clock buffer, and the first read starts 1 ns earlier. A
  3 ns copy of that deck took 184 CPU s, and 90 % of it was device
  evaluation (matrix load time in ngspice's own count).

- A 10 ps step stopped at 36 ps of the uic start-up with the timestep too
  small at a leg code node, so the step stays at 5 ps.

- In the first full run at typical (5 ps step, 18.75 ns), every chain
  passed 16 edges in each burst of the first read, and each chain showed
  two edges and one divider step while closed and 14 edges in the last
  burst. The write's pads had stopped mid-pattern as ``wr_en`` fell, with
  the DRAM's termination turned off at the same moment, and the last edges
  came back from the open line end as ringing of 120 to 160 mV at the pads
  about 400 ps later. Delayed through dqs_rx and dqs_dly, they reached the gate
  after ``gate_en`` had risen for the second read, 775 ps after the write,
  so the gate opened on them. Its count then ran one falling edge ahead and
  closed the last burst one period early. The rule itself was followed.
  The bench was at fault, because the DRAM would keep its termination on
  through the write postamble and the logic holds a read that follows a
  write (design review, finding 39). The write now ends with a postamble,
  the DRAM's termination stays on up to the next word-clock edge, and the
  second read starts one word clock later, so the delayed write strobe has
  left the gate at the slow corner's delay too. The run lasted 1066 CPU s,
  and the longer deck of 20.75 ns takes 1112 to 1204 CPU s on the same
  loaded machine. That misses the bench's own row of 900 s, which stands in
  the pending list.

CPU time
--------

The deck of the run at fast (1279 CPU s) was run again outside the bench
with the transient stopped at the end of each phase of the sequence and
ngspice's own counts printed there (niced, beside other simulations at a
load average of 3 to 8, schematics). Every time point lay 5 ps from the
last, so the length of the deck fixes the time points, and none was
rejected. Device evaluation took 1045.5 of the 1155.2 s of analysis, the
matrix factor 45.8 s, the solve 13.4 s and the truncation error 23.1 s.

=============================== ============= ====== ========== ==========
Phase                           Span (ns)     Points Iterations Iterations
                                                                a point
=============================== ============= ====== ========== ==========
Start-up and reset              0 to 1        215    838        3.9
First read                      1 to 6.5      1103   6086       5.5
Released strobe                 6.5 to 10.1   723    2282       3.2
Write                           10.1 to 13.5  683    3411       5.0
Released, up to the second read 13.5 to 15    303    1008       3.3
Second read and tail            15 to 20.75   1153   6235       5.4
Whole deck                      0 to 20.75    4180   19860      4.8
=============================== ============= ====== ========== ==========

Every device is evaluated at every iteration, so the CPU follows the
iterations. A nanosecond of a read costs 1.7 times one of released strobe,
and one of the write 1.6 times. The two reads took 62 % of the iterations
and the write 17 %. Of the 4631 transistors, each receive chain held 1047
(dqs_dly 413, des4 396, dqs_gate 162, the slicers 46, dqs_rx 16, the odd
des4's clock buffer and the output loads 14), each write driver 552, each
termination 166 and each DRAM line 27. The three chains took 68 % of the
CPU and the drivers and terminations 31 %.

- The sequence has no dead time to take out. The second read must start on
  a word-clock edge after the write has left the gate inputs. At slow the
  write and the release after it reach them up to 13.91 ns, and the pad
  differential then settles through the last 10 mV so slowly that the
  designed chain, whose trip lies close to the released level, still sees
  edges up to 14.46 ns (run fold_slow). 15 ns is therefore the first edge
  that the second read can take. For the write's edges to leave the gate
  by 13 ns, the released strobe would have to last about 25 UI at the pads
  instead of at least 32. The start cannot move, because the start-up wave
  of the delay lines leaves the gate inputs at 0.857 ns at slow (0.959 ns
  with the wire load doubled), and neither can the tail, because the last
  falling edge of the second read reaches the gate inputs 227 ps before
  the run stops at slow (117 ps with the wire load doubled). Nothing was
  simulated for this.

- An operating point in place of the uic start would have let the run begin
  with the delay lines settled. ngspice found none for the deck at fast.
  Gmin stepping and source stepping failed, and the transient operating
  point stopped with the time step too small at ``pu0`` after 224 s
  (niced, at a load average of about 4), as the lane found for its own
  decks. The deck stays on uic with the supplies ramped over 50 ps.

- The deck already runs with the options of the lane's read decks: KLU,
  sources without breakpoints and uic. The breakpoints of the lane's write
  decks add iterations, and looser tolerances are kept out of every bench.

- Folding each group of identical legs on the same nodes in pod_drv and
  pod_odt into one leg with a multiplier took the deck from 4631 to 3759
  transistors. A multiplier on the instance line was not passed on to the
  BSIM-CMG devices in ngspice (a probe of one transistor in a subcircuit
  called with m=2 gave the current of one copy), so every element of the
  folded leg carries it. The bench took 954, 877 and 1007 CPU s at typical,
  slow and fast, 21 % less at each corner, with the iterations within
  0.6 % and every other figure the same (runs fold_NAME, load average 8 to
  16). The CPU of an iteration fell with the number of transistors, from
  65.8 to 68.0 ms to 51.8 to 53.9 ms.

- A longer largest step was tried on the deck of the run at fast, with the
  5 ps output step kept (run by hand, schematics). With 20 ps the run
  stopped at 32 ps of the uic start with the time step too small at
  ``pu0``. With the supply ramps cut into 5 ps segments it went on to
  60 ps and stopped at ``dly0``, and with a source whose corners fall every
  5 ps up to 1 ns it reached 1.75 ns and stopped at ``rst_b``. A largest
  step of 10 ps behind the same 1 ns of 5 ps corners stopped at 2.53 ns at
  ``dly4``, after 1269 time points and 13080 iterations, about 2 ps and 10
  iterations a point where the fixed step takes 5 ps and 4.7. Steps above
  5 ps therefore cost more than they save in this circuit.

- Gear integration in place of the trapezoidal rule took 24927 iterations
  over 4733 time points at fast, 28 % more than the 19442 of the same deck
  on the trapezoidal rule, and 602 s against 426 s of analysis on a quiet
  machine.

- On a quiet machine the deck at fast took 426 CPU s for 19442 iterations,
  21.9 ms an iteration (run gate_base_fast). Beside seven other simulations
  the same iterations took 45 to 52 ms each, so the CPU figure of this
  bench follows the machine's load by a factor of up to 2.4 with the work
  unchanged. The cause was not measured. Contention for the shared cache
  and memory is the likely one, since the deck's 3759 transistors carry
  several megabytes of model data. In the CI runs of
  commits 695db56 and f5cb887 every corner stayed under 900 s, with 888 s
  at fast in the first.

The row of 900 CPU s therefore judged the machine as much as the deck, and
it was replaced by a bound on the transient's Newton iterations, which do
not move with the load. The bound keeps the headroom that 900 s had over the
426 s of the quiet run, 2.11 times its 19442 iterations, which gives 41000.
The bench still prints its CPU seconds, as a figure without a row.

Gate in the lane
----------------

The first lane runs with the gate in the slice held ``gate_en`` high from the
start of each read deck, through the reset. At typical and slow they ran to
the end. At fast, where bring-up chose dly_code 60, all three read decks
stopped at 0.51 ns with the time step too small at a static node of the
delay line's row decoder. Copies of one read deck, cut at 0.6 ns and run by
hand in ngspice, ran through with ``gate_en`` low, with dly_code 64, or with
``gate_en`` rising a UI before the reset release (that one to 1.6 ns), so the
read decks were given that last order. With the legs of the drivers and
terminations folded (doc/failures/lane.rst) the fast read decks stopped
again at 0.51 ns in either order of ``gate_en``, so the order was not the
cause. The same deck cut at 0.56 ns ran through with ngspice's own sparse
solver in place of KLU, and with Gear integration, and stopped with a
shunt conductance of 1e-12 S on every node. The lane now runs a deck again
without KLU when KLU stops it this way (doc/failures/lane.rst), and the read
decks keep ``gate_en`` rising a UI before the reset release.

Lane codes and the idle bias
----------------------------

- With the delay codes moved to those of the lane with the gate in the
  slice (46, 45 and 60), the gate bench at typical stopped in its judge:
  the designed chain's delayed strobe sat at 0.182 V at 7.92 ns, between
  the rails, where the bench takes the released level (run
  gate_codes_typical, schematics). The bench was then kept at the codes 50,
  48 and 64, where it passed, which judged the gate away from the codes the
  product runs (design review, finding 43). It now runs the designed chain
  at the trained code and the shifted chains at both ends of the codes that
  centring can take, and reads the released strobe's distance from the
  nearer rail as a figure, so the case fails a row with its numbers instead
  of stopping the bench. In the run at typical on this branch the designed
  chain's released strobe sits low after the first read and trips high at
  7.927 ns at the gate input. The released pad difference was still
  settling through about -3 mV, 1.2 ns after the postamble left the pads
  (-4.5 mV at 7.2 ns, -2.1 mV at 7.4 ns), and the bench reads it at
  7.925 ns at 0.182 V, 26 % of ``vdd`` from the nearer rail. The trip is one clean edge while the gate is closed, so no
  clock edge or divider step follows. At slow the same chain trips at
  8.024 ns, after the reading (schematics). The row stays missed until the
  strobe path idles at a rail whenever the gate can open.

- That trip comes 1.68 ns after the read's last falling edge at the gate,
  where the model takes about 420 ps, and the logic's gap of two word
  clocks between trains leaves about 0.8 ns after it before ``gate_en``
  rises again. The released pad difference halves about every 200 ps
  (-4.5, -2.1, -1.0 and -0.4 mV at 7.2, 7.4, 7.6 and 7.8 ns), so a part
  whose trip lies within about 0.1 mV of the released level trips after
  that rise, and the gate opens on a strobe that is still low and then
  passes the trip as a false edge. Only a strobe path that idles at a rail
  removes this.

- An idle bias of dqs_rx was built for finding 38 (commits 24c7ad8 to
  325c65c). While the gate is closed, its ``closed`` output switched a copy
  of two thirds of the receiver's tail current onto one load, which moved
  the trip 62 to 74 mV below 0 V. A dummy pair kept the other load matched
  and added 0.7 to 1.1 ps to the receiver. With it the gate bench at the
  codes 46, 45 and 60 passed every edge and step count with every chain
  idling high, a new ``dqs_idle`` bench (trips planted at -1, 0 and +1 mV
  under 2 mV rms of seeded noise) gave no false edge at any corner, and a
  ``gate_count`` bench judged falls of ``gate_en`` early, in the middle and
  late in the last burst and a chain idling low, all met at every corner at
  0.15 and 0.30 fF (runs count3_NAME, wires_count_NAME, wires_idle_NAME,
  schematics). The bias leaves only when the delayed strobe opens the gate,
  so the first 2 to 5 edges of a read passed the receiver with it, rising
  edges 10 to 15 ps early and falling edges 15 to 21 ps late. In the CI run
  of commit 325c65c the lane at typical and fast met every row, but at slow
  the three read decks gave read latencies of 3.010, 3.010 and 3.301 UI,
  more apart than the lane allows, and the lane stopped. The cause was not
  found, and those biased first edges are the likely one. The slice
  was taken back to the receiver without the bias, and the bias waits for a
  removal at the receiver itself once ``gate_en`` is high.

- A start with the count preset to five was tried in the count bench, with
  current sources holding the master, slave and output nodes of the four
  count flops at their levels through a conductance that faded to zero at
  100 ps, and the chain's own reset pulse after it. At fast the run stopped
  with the time step too small at 95.7 ps at a row decoder node of another
  chain's delay line under KLU, and at 100 ps without KLU. With a fade that
  ended smoothly at 200 ps it stopped at 196 ps. The same deck without the
  holds ran through.

Codes that centring can take
----------------------------

- At slow the plus36 chain runs at code 94. A copy of the bench's deck
  stopped at 3.2 ns (run cut_slow, schematics, with the reset released at
  0.3 ns) showed the wave that the uic start sends down its delay line
  leaving the gate input at 1.085 ns, after the first ``gate_en`` rises at
  1.01 ns, and the gate passed it as a ``strobe`` edge at 1.103 ns. The
  product's delay line has long settled when ``gate_en`` first rises, so the
  bench now holds the reset until 1.3 ns, as the lane's read decks release it
  after ``gate_en`` rises.

- On code 94 at slow the strobe takes 1095 ps from the pad to the gate, and
  the pad edge comes 327 ps after the DRAM's launch. The last falling edge
  of the second read therefore reaches the gate at about 20.8 ns, after the
  20.75 ns at which the deck stopped, so the run at slow now lasts 21.25 ns.
  From the launch to the gate the strobe takes 1.42 ns, inside the 1.5 ns
  for which the bench's ``gate_en`` falls in the judged burst. With the wire
  load doubled the path grew 12 % at code 48, which would take code 94 to
  about 1.55 ns, so that case is not covered by the bench's ``gate_en``.

- At fast the deck stopped under KLU at 8.018 ns with the time step too
  small at ``xdly_designed.xrow.off2_0``, a row decoder node of the designed
  chain's delay line on code 60, just after that chain's released strobe
  tripped at 7.968 ns. It had taken 25634 iterations over 1637 time points,
  1313 of them at the last point. The same deck ran through on ngspice's own
  sparse solver with 19481 iterations over 4166 points, and of its 706 s of
  analysis at a load average of about 20 the matrix factor took 61 s and the
  solve 15 s (run sparse_fast, schematics). The bench now runs fast on the
  sparse solver and runs a deck again on it wherever KLU stops this way,
  with the iterations of both runs in its count.

- The earlier check of ``gate_en`` read ``not first < fall and fall + EDGE <
  last``, which never reported a fall after the end of the judged burst.
  The bench now counts each read whose ``gate_en`` rises after the preamble
  reaches the gate or falls outside the judged burst, as a row.
