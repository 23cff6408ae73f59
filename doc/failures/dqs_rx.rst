dqs_rx design failures
======================

- The first cut copied the input stage and the second stage of rx_amp and
  converted mid to CMOS with a differential pair, a PMOS current-mirror load
  and an inverter. The comparison transient with the same pad edges on dq and
  on dqs_t and dqs_c showed the strobe 9.7 ps later than the data at slow,
  6.4 ps at typical and 4.1 ps at fast. The converter took about 17 ps at slow
  where the rx_amp output stage takes 6.5 ps.

- The second cut replaced the mirror with a resistor-loaded pair whose common
  mode sat near the inverter threshold. The rising edge of that node follows
  the resistor and the inverter input crossed its threshold late, so the
  falling output lagged the rising one by up to 15 ps at slow. Over the sizes
  tried, the same comparison gave a duty cycle up to 6 % from 50 % and a skew
  of 7 to 12 ps at slow.

- The fix drops the second stage. The mirror converter is driven straight
  from the n path of the input stage, because the strobe arrives with twice
  the differential swing of the data and needs less gain. With the output
  inverter at 4 to 3 fins for the 9-fin first stage of dqs_dly, the skew is
  1.6 ps at most over the three corners and both ends of the strobe common
  mode, 2.9 ps with half the strobe swing and 1.2 ps with doubled wire loads.

- Widening the mirror to 6 fins removed the systematic input offset of about
  -9 mV at slow, but the duty cycle moved to 48.1 %. That offset cancels the
  slower rise of the converter output through the mirror, so the 4-fin
  mirror was kept.

- The first idle bias drew three fins of the reference current from
  ``npath_n``. A dc sweep of dqs_rx alone at the released common mode
  (VDDQ on both inputs, schematics) moved the trip by 40.7, 48.2 and
  41.6 mV at typical, slow and fast, to -44.5, -55.7 and -43.8 mV. A part
  4.5 sigma (54 mV) to the other side would then have idled low at typical
  and fast. Four fins move it by 61.6, 73.5 and 64.8 mV.

- The bias switch and its dummy add one fin of drain junction to each of
  ``npath_p`` and ``npath_n``. With the bias off, the dqs_rx bench gave the
  strobe 0.9, 1.1 and 0.7 ps more delay at typical, slow and fast than
  before, and the skew against rx_amp at slow grew from 1.56 to 2.72 ps
  (its row allows 5 ps). The duty cycle stayed within 0.06 % of its old
  value. This is not mended. The same dummy pair on the n path of rx_amp
  would restore the match, at the cost of moving the data path's figures.

- The bias is switched by the gate, which works on the delayed strobe, so it
  is removed only a strobe path delay after the preamble has reached
  dqs_rx. In the dqs_idle bench the first rising edge of a read left dqs_rx
  338 ps (typical) and 609 ps (slow) before the gate opened. The first three
  to five edges of every read train therefore pass dqs_rx with the bias on,
  the rising ones 12 to 15 ps early and the falling ones 17 to 21 ps late
  (bare receivers on the same pads). This is not mended. A bias removed at
  the receiver, once ``gate_en`` is high and dqs_rx has seen the preamble,
  would leave the two UI of the preamble for the receiver to settle.

- With the bias devices in place the ``dqs_delay`` bench stopped at typical.
  The operating point of one of its sweep's runs failed in gmin and source
  stepping with a singular matrix at the output device of dqs_rx, whose
  output the deck holds low with ``.ic``. Nodesets of 0 V on the two new
  internal nodes (``idle_x`` and ``dummy_x``) let every run of the sweep
  find its operating point, and the bench carries them.
