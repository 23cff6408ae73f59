Deserialiser design failures
============================

- The first cut gated the word-register load with wck_in itself (load high
  from the rise of wck_in until a flop had sampled it). In the odd instance
  wck_in rises shortly after an even strobe edge, so the path through the
  gate and the mux had only half a strobe period to reach the word register.
  The des4 bench at the typical corner passed, but the load reached the odd
  word register only 47 ps before its strobe edge, and scaling the path
  delays to the slow corner left almost none of it. That cut was not run at
  the slow corner. The fix samples wck_in with a flop only, and derives the
  load from flop outputs.

- The second cut loaded the word register on the falling edge of clk
  through transfer-gate muxes, with transfer-gate flops throughout. A
  scratch copy of the des4 bench with the wire loads doubled gave 7 word
  errors out of 7 at the slow corner. While a load was in progress, the muxes tied each shift
  register output to the word register through two half-open transfer
  gates, and the shift outputs sagged to mid-rail just as the next stage
  sampled them. Clocked-inverter inputs and and-or-invert muxes removed
  the contention, but with them the half-period path from the load flop
  through the mux to the falling-edge register failed at the slow corner
  with nominal wire loads (6 word errors out of 7), because the word was
  taken one cycle late.

- The third cut, which stands, loads the word register on the rising edge
  one cycle later (a third flop in the wck_in chain), so every internal
  path except the sampling of wck_in has a full strobe period. The word
  outputs are buffered to keep them clear of the fall of rclk, and the
  divider flop that drives wck_out carries no reset gate, which shortens
  the wck_in path of the odd instance.

- The des4 bench first failed to find an operating point at the fast
  corner, because every latch started balanced at full supply. The benches
  now ramp the supplies over 100 ps from 0 V.

- In the des4_reset bench the runs on an idle strobe first read the word
  pair loaded right after the release, which still held bits from before
  the strobe started. With the receiver offset planted at -36 mV this read
  as a pairing change at the typical corner. Those runs now skip the first
  word pair.
