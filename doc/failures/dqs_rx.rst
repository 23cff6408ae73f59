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
