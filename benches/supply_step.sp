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
* Steps of 50 mV with 2 ns edges land at h1 of frames 1 to 4, while the
* detector auto-zeroes. The first step goes toward 1.8 V (up at 1.80 V), and
* the second the other way where the supply range allows it (down at 1.80 V),
* each followed by a step back. Frame 0 converts at the nominal supply from
* the operating point, which a later frame reproduces within 0.05 mV.
.param step_first  = {vdd < 1.85 ? 0.05 : -0.05}
.param step_second = {vdd > 1.75 ? -0.05 : 0.05}
vsup vdd_src 0 pwl(0 {vdd}
+  585n {vdd}             587n {vdd+step_first}
+ 1085n {vdd+step_first} 1087n {vdd}
+ 1585n {vdd}            1587n {vdd+step_second}
+ 2085n {vdd+step_second} 2087n {vdd})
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
tran 1n 2560n 0 3.3n

* vout 5 ns before stage 2 samples, frames 0 to 4
meas tran vout0 find v(xcore.vout) at=555n
meas tran vout1 find v(xcore.vout) at=1055n
meas tran vout2 find v(xcore.vout) at=1555n
meas tran vout3 find v(xcore.vout) at=2055n
meas tran vout4 find v(xcore.vout) at=2555n

* Largest shift between neighbouring frames, either sign
let shifts = vector(4)
let shifts[0] = abs(vout1 - vout0)
let shifts[1] = abs(vout2 - vout1)
let shifts[2] = abs(vout3 - vout2)
let shifts[3] = abs(vout4 - vout3)
let shift_mv = 1000 * vecmax(shifts)
print shift_mv
.endc
.end
