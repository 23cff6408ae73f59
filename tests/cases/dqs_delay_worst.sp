dqs_delay code sweep on PWL edges with its skew and duty tables

.param row=0
.include sources.spi

.control
foreach row 0 1 2 3 4 5 6 7
  alterparam row = $row
  reset
  tran 1p 9n
  source benches/dqs_delay_measure.spi
  destroy $curplot
end
setplot const
let skew_worst = vecmax(code_skew)*1e12
let duty_worst = vecmax(code_duty)*1e12
echo "skew_worst_ps = $&skew_worst"
echo "duty_worst_ps = $&duty_worst"
.endc
.end
