dqs_delay code sweep on PWL edges without coarse row 3

.param row=0
.include sources.spi

.control
foreach row 0 1 2 4 5 6 7
  alterparam row = $row
  reset
  tran 1p 9n
  source benches/dqs_delay_measure.spi
  destroy $curplot
end
.endc
.end
