ser4 failures
=============

- The first cut sampled the even and odd streams on the falling edge of ck,
  a quarter of a txclk cycle after the 4:2 select switched to d0 and d1. The
  divider, the capture registers and the select together took longer than
  that, so the ``ser4`` bench at typical found 13 errors in 64 bits. Both
  streams are now sampled on the rising edge of ck. The even stream is held
  through ck high by a latch and the odd stream passes a second register.

- The phase splitter was built from inverters of equal p and n fins, with a
  weak cross-coupled pair on its first stage fighting the pass gate. The mux
  clocks stayed high 4 to 5 ps longer than ck, and the ``ser4`` bench at
  typical measured 7.2 ps of duty-cycle distortion at dout. Every inverter of
  the clock path is now sized 5:4, the first cross-coupled pair is gone and
  the pass gate has a wider p side. The distortion is below 0.6 ps at every
  corner.

- With the wire loads doubled, the ``ser4`` bench at the slow corner found 4
  errors in 64 bits. The divider, the capture registers and the 4:2 select
  had to settle within one ck cycle of the capture edge, and only about
  30 ps was left. d2 and d3 now wait in latches, and d0 and d1 are selected
  only in the half txclk cycle after their capture. The setup margin at that
  corner grew to about 130 ps, at the cost of one more ck cycle of latency.

- The divider register's output stage (two fins a side, sized for four
  gates) drives about 21 fins on ``div_q``: the divider's own nor (3), the
  txclk buffer (4), the capture clock buffer (4), the enables of the two
  hold latches (4) and the two nand selects of d0 and d1 (6). Its edge is
  therefore slower than the comment beside it suggests. It was left as it
  is, because every ``ser4`` row holds at every corner with the wire loads
  doubled as well (doc/wire_loads.rst), and a resize would move the
  latency that the lane and the logic's write timing were measured with. A
  buffer on ``div_q`` for the select nands belongs with the next change of
  the serialiser.

- The ``ser4`` bench took 81 to 96 CPU s a corner. Its ``.tran 1p 11n``
  left ngspice a largest step of 1 ps, and every step the run took was that
  largest step (5 ps with trtol=1 gave exactly the same time points), so the
  11 ns cost 11536 time points and 34067 Newton iterations at slow.
  Device evaluation took nearly all of it and the matrix solve about 1 %, so
  KLU and saving only the nodes that the measures read gained nothing. The
  step is now capped at 2 ps, which gives 5993 time points and 19336
  iterations at slow. The old bench (commit 63f0445) and the new one (commit
  8aaf155) were run side by side with ``signoff sim`` at every corner on the
  schematics, in 81.5 against 47.8 CPU s at slow, 83.3 against 51.0 at
  typical and 96.1 against 56.8 at fast. Both found no error in 64 bits, and
  no run stopped. ser4_dcd went from 0.582, 0.152 and 0.324 ps to 0.589,
  0.137 and 0.292 ps (slow, typical, fast), ser4_rise_fall from 1.057, 0.381
  and 0.063 ps to 1.065, 0.405 and 0.088 ps, and the energy rose by 0.24 %
  at most. The ck-to-dout delays and rst_to_txclk_ps grew by 0.13 to
  0.24 ps. These shifts are the error of the step itself, which on the
  delays grows about as the square of the step. A 0.5 ps cap sat within 0.013 ps of the 1 ps
  bench on both rows and within 0.09 ps on the delays at every corner, 3 ps
  moved ser4_dcd by 0.03 ps and the delays by 0.33 ps at slow, and 5 ps by
  0.14 and 0.88 ps. The select-swap fault still gives 34 and 30 wrong bits
  at slow and fast with the 2 ps cap.
