beazc gain: residue gain from two inputs 100 mV apart, k1 forced to 7, bench controls
* ---------------------------------------------------------------------------
* gain.sp   residue gain over mismatch
* ---------------------------------------------------------------------------

* The amplifier runs on bench controls with stage 2 idle, so the figure is
* the residue amplifier's own gain. Stage 2's disturbance of the sampled
* levels is in convert.
.include $ROOT/benches/amp.inc

* Supply, 1 ohm
vsup vdd_src 0 {vdd}
rsup vdd_src vdda 1

* Stage-1 code held at 7
vb3 s1_b3 0 0
vb2 s1_b2 0 {vdd}
vb1 s1_b1 0 {vdd}
vb0 s1_b0 0 {vdd}

* Residues of 12.5 and 112.5 mV (62.5 mV +/- 50 mV), vout near 0.4 and 1.2 V.
* Frame 0 converts the low level from the operating point, which a later
* frame at the same input reproduces within 0.05 mV, and frame 1 the high
* level after it.
.param vin_low  = {7*vref/16 + 0.0125}
.param vin_high = {7*vref/16 + 0.1125}
.csparam vin_low  = {vin_low}
.csparam vin_high = {vin_high}

vin_src vin_pin 0 pwl(0 {vin_low} 585n {vin_low} 587n {vin_high})
rvin vin_pin vin 500

.control
save v(xcore.vout)
tran 1n 1060n 0 3.3n
meas tran vout_low  find v(xcore.vout) at=555n
meas tran vout_high find v(xcore.vout) at=1055n
let gain = (vout_high - vout_low) / (vin_high - vin_low)
print gain
.endc
.end
