beazc supply_step: mid-range amplified output against 50 mV supply steps
* ---------------------------------------------------------------------------
* supply_step.sp   vout shift after supply steps between conversions
* ---------------------------------------------------------------------------

* Bench controls replay the frame with stage 2 idle. The row reads only the
* shift of vout between frames, and with one input level stage 2's
* conversion would disturb every frame alike.
.include $ROOT/benches/amp.inc

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* Steps of 50 mV with 2 ns edges land at h1 of frames 3 to 6, while the
* detector auto-zeroes. The first step goes toward 1.8 V (up at 1.80 V), and
* the second the other way where the supply range allows it (down at 1.80 V),
* each followed by a step back.
.param step_first  = {vdd < 1.85 ? 0.05 : -0.05}
.param step_second = {vdd > 1.75 ? -0.05 : 0.05}
vsup vdd_src 0 pwl(0 {vdd}
+ 1585n {vdd}             1587n {vdd+step_first}
+ 2085n {vdd+step_first}  2087n {vdd}
+ 2585n {vdd}             2587n {vdd+step_second}
+ 3085n {vdd+step_second} 3087n {vdd})
rsup vdd_src vdda 1

* Stage-1 code held at 7, mid-range input (vout near 0.8 V)
vb3 s1_b3 0 0
vb2 s1_b2 0 {vdd}
vb1 s1_b1 0 {vdd}
vb0 s1_b0 0 {vdd}
vin_src vin_pin 0 {vcm}
rvin vin_pin vin 500

.control
save v(xcore.vout)
tran 1n 3560n

* vout 5 ns before stage 2 samples, frames 2 to 6
meas tran vout2 find v(xcore.vout) at=1555n
meas tran vout3 find v(xcore.vout) at=2055n
meas tran vout4 find v(xcore.vout) at=2555n
meas tran vout5 find v(xcore.vout) at=3055n
meas tran vout6 find v(xcore.vout) at=3555n

* Largest shift between neighbouring frames, either sign
let shifts = vector(4)
let shifts[0] = abs(vout3 - vout2)
let shifts[1] = abs(vout4 - vout3)
let shifts[2] = abs(vout5 - vout4)
let shifts[3] = abs(vout6 - vout5)
let shift_mv = 1000 * vecmax(shifts)
print shift_mv
.endc
.end
