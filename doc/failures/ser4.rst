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
