Logic
=====

The trim and training logic is not built yet. Its plan is a 500 MHz, 16-bit
word-clocked controller at full byte width (eight DQ, one DQS) in
SystemVerilog, closing its loops around real-number models of the blocks. The
rules below come from the design review and bind the logic when it is built.

Bring-up
--------

- The VrefDQ search repeats at several delay codes, spaced closer than an
  eye, and at both word parities, and keeps the widest error-free window. The
  strobe insertion delay alone can put the slicers on a data transition at
  code 0 (the lane prints this offset as read_offset_code0_ps).
- Read centring takes the first error-free window with failing codes on both
  sides, at both parities. A window that touches either end of a code range
  ends in its own cause code.
- An open ZQ resistor is flagged when the plain and the swapped search of a
  step both end at the same code-range end, since one clipped search is
  expected with a large comparator offset. A decision is used one zq_clk
  cycle after any change of code, sel or swap.

Byte alignment
--------------

- The serialiser dividers of all slices are released by one rst_b that is
  synchronous to the word clock, so every ser4 starts on the same ck edge.
- The deserialiser release is byte-wide and synchronised once, and 16-bit
  word framing is trained per lane with a marked pattern, because PRBS7 passes
  on each lane at any fixed shift.

Strobe gate
-----------

- A trained strobe gate opens in the read preamble and closes after the last
  strobe edge, so that an idle strobe under termination cannot clock the
  slicers or advance the des4 divider. It is tested with a read, idle, write,
  read sequence.

Periodic ZQ
-----------

- Trial codes reach only the replica legs. Live codes move by one step at a
  time, only while wr_en and odt_en are low.
