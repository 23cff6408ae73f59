VrefDQ DAC and ladder pump
==========================

- The first ladder was 204.8 kohm in total with 1 kohm units. In a code-step
  transient with an ideal 0.75 V top at typical, each new code crept to its
  final value with a time constant near 4 ns, so a code was still 0.4 mV off
  after 3 ns, and 0.9 mV after a carry into the upper bits. Every one of the
  126 tree nodes stays connected to some tap, which hangs about 90 fF on the
  ladder. The ladder was cut to about 52 kohm (250 ohm units), which settles a
  code to within 0.05 mV in 3 ns at typical, and the pump was sized for the
  15 uA that this draws.

- The first pump was a cross-coupled doubler whose output pmos switches take
  their gates from the opposite flying node. In a pump-only transient at
  typical with the ladder as a resistor, the flying node stalled near 0.93 V.
  With the output only about 50 mV above VDDQ, the opposite node sits at VDDQ
  and the switch stops conducting at VDDQ plus one threshold. The refill and
  dump switches now have gate drivers that run from their own flying node and
  from the pump node, so an on switch sees its gate at 0 V and an off switch
  sees it at the highest voltage on its channel.

- A StrongARM comparator and stacked NAND gates made ngspice stop with a
  time step too small within a few nanoseconds of the pump enable, at every
  step limit of 15 ps or more, in the same pump-only transient. The stall
  follows the gate tunnelling current of the kit model (it goes away with
  igcmod set to 0 in a local copy of the model, which was used for this test
  only), and no change of circuit cured it. The comparator was replaced by a
  continuous two-stage one and the pump logic uses pass gates, which ran
  300 ns at every corner with Gear integration and 10 ps steps. The vref_dac
  testbench still stalled once at 10 ps, at fast after 490 ns, so lodq.vref_dac
  now repeats a stalled run at 5 ps and then at 2.5 ps.

- The first continuous comparator was a single stage followed by an
  inverter. Its output only falls to the tail voltage, about 0.33 V, which is
  close to the inverter threshold, and the pump-only transient at typical
  regulated the pump node at 0.68 V instead of 0.76 V. A pmos second stage
  with a resistor load fixed the swing but put the trip point 10 mV below
  balance, and top sat at 0.7006 V at slow. The second stage now copies the
  mirror load and takes one unit of the bias current, so it trips at balance,
  and top settles at 0.713 V at slow.

- With both flying capacitors moved on one decision per clock cycle, each
  decision gave two packets, and the ripple on top reached 0.67 mV in the
  pump-only transient at slow. Each half now has its own sampling latch, one
  open in each clock phase, so a decision gives one packet. That cut the
  ripple on top to 0.2 mV with 20 pF of filter capacitance, and the filter
  capacitor was then halved to 10 pF so that top settles within 100 ns.

- The first vref_dac testbench changed each code one slot late, so every level
  was compared with the next code, and tap_error_mv read 3.7 mV at typical.
  The code sources were moved one slot earlier.

- A code change draws the gate charge of the switches from top. With latching
  level shifters the crowbar current added to it and top dipped by up to
  1.2 mV at typical in the vref_dac testbench, which pushed step_mv to 4.16 mV
  while the ladder itself steps by 3.66 mV. The level shifters were replaced by
  inverters that run from top, which is possible because top sits only about
  50 mV above vdd. The testbench now takes each code as a fraction of top and
  scales it by the settled top, because the pump restores a dip only after
  about 10 ns. A gate-drive supply filtered from top (5 kohm and 6 pF) was also
  tried, in a sweep with an ideal pump at slow, and changed no figure, so it
  was left out.

- At slow the vref_dac testbench read step_mv 4.23 mV and tap_error_mv
  0.63 mV after a counting sweep in 3 ns slots. Codes entered through a carry
  (63 from 64, 31 from 32) were the ones still off, because a carry moves
  every node of the tree at once. With a Gray-code sweep every change moves
  one bit, but step_full_mv still read 4.08 mV at slow. A flip of bit 5 or 6
  moves vref by 32 or 64 taps, and the charge of the receiver input then
  leaves the ladder with a 0.7 ns tail at slow, so code 47 still read 0.5 mV
  low over the last nanosecond of its 3 ns slot. Two-fin switches on the three
  top levels and near 0.4 V, or transmission gates for taps 32 to 63, moved
  step_full_mv in the sweep with an ideal pump at slow by 0.13 mV at best.
  The seven changes that flip bit 4 or higher now get a 6 ns slot, which
  brought step_full_mv at slow to 3.81 mV.

- With taps from 0.340 to 0.960 of top, step_full_mv read 3.96 mV at fast
  against the 4 mV row, because top sits at 0.788 V there and the ladder alone
  steps by 3.85 mV. The span was narrowed to 0.348 to 0.959 of top, close to the
  narrowest that still covers 0.28 to 0.67 V for any top from 0.70 to 0.80 V,
  and step_full_mv now reads 3.90 mV at fast and 3.78 mV at slow.

- The regulated pump held the ladder's top near 1.07 VDDQ, and its flying and
  refill nodes reached 1.20 V at fast, so its switches and drivers saw up to
  1.2 V between terminals and forward-biased junctions by up to 0.5 V. No
  lift of a flying capacitor swung by VDDQ fits a 0.77 V rating, and with
  taps up to 0.959 of top the DAC's own drivers needed a top of 0.772 V at
  fast. The ladder now spans 0.361 to 0.995 of top, and the pump is a
  capacitive divider whose flying node can rise by only about 3.5 % of VDDQ,
  with no regulation.

- The first divider pump had 80 fF over 1.9 pF and 16-fin switches. In a
  pump and ladder transient (schematics, this branch) top settled at
  0.670 V at slow against the 0.674 V that tap 127 needs, because the
  switches' time constant with the 2 pF node was longer than the half
  cycle. With 128-fin switches and 140 fF over 2.9 pF top reached 0.681 V
  at slow, and the flying node peaked at 0.763 V at fast.

- Twice the capacitors and 256-fin switches left top at 0.675 V at slow, no
  better, and nand gates that kept the refill and dump switches from
  conducting at once stopped ngspice at fast with a time step too small
  within 3 ns, as the stacked gates of the regulated pump had. Both were
  dropped.

- The clock couples into ``en_b`` through the pass gates of both pump
  halves, by about 20 mV. The release driver, which runs from top, took
  ``en_b`` on its gate, and the first code sweep at fast read 0.776 V
  between that gate and top. The release driver now has its own inverter
  from ``en``.

- The switch gates overshoot their driver's supply when the driver's input
  moves. With 8-fin drivers the dump gate reached 0.769 V at fast in a
  1 ps run, 12 mV over the pump node. The drivers now have 4 fins. At the
  default trtol and a 100 ps largest step ngspice added about 10 mV more to
  that overshoot, which the rating figure counted (0.776 V). The code
  sweep runs at trtol=1, which read 0.762 V against 0.766 V in a 1 ps run.
  To gain room at fast the flying capacitor went to 130 fF, the ripple
  filter to 30 ohm, and the ladder's top resistor to 20 ohm, which puts
  tap 127 at 0.995 of top.

- The DAC's gate drivers overshot top in the same way. The next code sweep
  at fast read 0.773 V between a driver's output and its input, and a
  1 ps run of one bit's level shifter put ``sel`` 17 mV over top when the
  code input switched in 20 ps. Each driver now takes its input from an
  inverter slowed by 5 fF, which held the overshoot to 3 mV in the 1 ps
  run and to 6 mV at trtol=1 and 100 ps.

- The code sweep at fast then read 0.773 V between an nmos switch's gate
  and its body. The switches' channels kick the select lines past their
  rails when the tree's nodes move, and with all seven bits switching in
  turn a 1 ps run of the DAC alone, its top held at 0.754 V, read 0.765 V.
  The gate drivers now have 4 fins and each select line 4 fF more, which
  brought the same run to 0.761 V (0.761 V at trtol=1 and 100 ps).

- With 40 fF on ``vref`` and one-fin switches, a step from code 127 to 0
  took 27 ns at slow to settle to half a step, with an ideal top. Two-fin
  switches brought that to 16 ns. The 3 ns slots of the code sweep were
  then far too short, and 10 ns slots with 2 ns more a bit still left codes
  31 and 47 at slow 1.4 and 1.3 mV off their settled levels, which read as
  a 5.0 mV step. Near 0.35 V the nmos switches have little gate drive at
  slow, and the output's time constant is about 4.4 ns there. The sweep
  now gives 14 ns and 3 ns more a bit, and it runs with a largest step of
  100 ps instead of 10 ps, which the divider pump allows (top within 0.4 mV
  of a 10 ps run at slow).

- In the first VrefDQ-under-data deck the pump started from a fixed share
  of VDDQ and had 3 ns before the data began. Top was still moving by about
  1.3 mV at fast, which read as VrefDQ deviation. The data deck now starts
  the pump at the levels that the code-step deck ends with.
