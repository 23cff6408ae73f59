channel loss, delay and pulse response between 50 ohm ports
.include channel.sp

vsrc src 0 dc 0 ac 1 pulse(0 1 100p 20p 20p 105p)
rsrc src near 50
xchannel near far 0 channel
rload far 0 50

.control
set wr_singlescale

* s21 and its delay
ac lin 5000 20meg 100g
let s21 = 2*v(far)/v(src)
let loss = -db(s21)
let delay = -1e12*deriv(cph(s21))/(2*pi)
meas ac loss_db find loss at=4g
meas ac delay_ps find delay at=4g
wrdata channel_ac.txt v(far) v(src)

dc vsrc 1 1 1
wrdata channel_dc.txt v(far)

* 125 ps pulse for the check against the inverse fft
tran 0.5p 2n
wrdata channel_tran.txt v(far) v(src)
.endc
.end
