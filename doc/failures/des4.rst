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

- The des4_reset bench was the costliest bench of the block. Its 2 ps step
  ceiling set nearly every time point (one 4.2 ns run at slow took 2413
  points and 7840 Newton iterations), and every run spent 1000 ps before its
  release. The ceiling is now 5 ps, the eight releases come one strobe
  period after the strobe starts (500 ps to 718.75 ps) rather than three,
  the idle runs release at 250 ps with the strobe from 500 ps, and the runs
  end at 3.7 ns, about 80 ps after the last rclk rise that is read (3.62 ns
  at slow). A run at slow now takes 3650 to 3780 iterations. With the 5 ps
  ceiling the edges of one run at slow moved by at most 1.9 ps against a
  1 ps step (0.3 ps with the 2 ps ceiling), and at fast by up to 3.3 ps
  against the 2 ps ceiling, far less than the 125 ps by which a pairing
  change shifts the words. Run side by side at
  slow (``signoff sim signoff/lodq.toml des4_reset --corner slow``, schematics),
  commit 63f0445 took 377.5 CPU s and commit 51625d8 took 196.0 s. Both
  printed 10 releases, no pairing change and an odd_offset_ui of -1 in
  every run, and the new bench printed the same at typical (182.1 s) and
  fast (174.7 s).

- The des4 bench stepped at 1 ps. With a 3 ps ceiling and its figures still
  read on a 1 ps grid, one run at slow took 11451 Newton iterations in place
  of 26268. Side by side at slow (``signoff sim signoff/lodq.toml des4
  --corner slow``, schematics) commit 63f0445 took 131.7 CPU s and commit
  51625d8 took 60.9 s with the same figures, and 0.13 % more energy per bit.
  At typical and fast, wck_setup came out 1 ps lower, din_setup and
  din_hold at fast 1 ps higher, and the energy 0.3 % and 0.5 % higher.
