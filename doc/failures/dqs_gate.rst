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
