beazc residue: amplifier transfer with k1 forced to 7, bench controls
* ---------------------------------------------------------------------------
* residue.sp   residue transfer over VCM +/- VREF/16
* ---------------------------------------------------------------------------

* Bench controls replay the frame with both comparators idle and stage 2
* not converting, which costs less than half the time of the frame with its
* logic. Stage 2's conversions during stage-1 sampling are in convert.
.include $ROOT/benches/amp.inc

* Supply, 1 ohm
vsup vdd_src 0 {vdd}
rsup vdd_src vdda 1

* Stage-1 code held at 7 (0111), so vout = VREFL + 8 (VIN - 7 VREF/16)
vb3 s1_b3 0 0
vb2 s1_b2 0 {vdd}
vb1 s1_b1 0 {vdd}
vb0 s1_b0 0 {vdd}

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------
* Eleven levels in alternating order, three of them at the bottom of the
* range (vout 0.30, 0.31 and 0.33 V), each stepped at h1 of its own frame.
* Frame 0 starts from the operating point, which the next frame at the
* same input reproduces within 0.05 mV, so every frame is measured.
.param vbase = {7*vref/16}
.param r0  = 0
.param r1  = 0.125
.param r2  = 0.00125
.param r3  = 0.1125
.param r4  = 0.00375
.param r5  = 0.1
.param r6  = 0.025
.param r7  = 0.0875
.param r8  = 0.0375
.param r9  = 0.075
.param r10 = 0.0625
vin_src vin_pin 0 pwl(0 {vbase+r0}
+  585n {vbase+r0}  587n {vbase+r1}
+ 1085n {vbase+r1}  1087n {vbase+r2}
+ 1585n {vbase+r2}  1587n {vbase+r3}
+ 2085n {vbase+r3}  2087n {vbase+r4}
+ 2585n {vbase+r4}  2587n {vbase+r5}
+ 3085n {vbase+r5}  3087n {vbase+r6}
+ 3585n {vbase+r6}  3587n {vbase+r7}
+ 4085n {vbase+r7}  4087n {vbase+r8}
+ 4585n {vbase+r8}  4587n {vbase+r9}
+ 5085n {vbase+r9}  5087n {vbase+r10})
rvin vin_pin vin 500

.csparam vbase = {vbase}
.csparam r0 = {r0}
.csparam r1 = {r1}
.csparam r2 = {r2}
.csparam r3 = {r3}
.csparam r4 = {r4}
.csparam r5 = {r5}
.csparam r6 = {r6}
.csparam r7 = {r7}
.csparam r8 = {r8}
.csparam r9 = {r9}
.csparam r10 = {r10}
.csparam vrefl_nominal = {vrefl}

* ---------------------------------------------------------------------------
* Run and samples
* ---------------------------------------------------------------------------
.control
save v(xcore.vout) v(xcore.vx) v(xcore.det) v(xcore.s1_top_o)
tran 1n 5560n 0 3.3n

compose residues values $&r0 $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7 $&r8 $&r9 $&r10
echo "reference $&vrefl_nominal $&vbase"

* vout 5 ns before stage 2 samples it. The overshoot of a level is vout at
* the end less vout where vx last fell through its sampled level, taken
* 0.5 ns after the top plate opened.
let overshoots = vector(11)
let measured = 0
let last_stop_ns = -1
let frame = 0
while frame <= 10
  let t_start = 60e-9 + 500e-9 * frame
  let t_hold = t_start + 495e-9
  let t_h4 = t_start + 99e-9
  let t_h9 = t_start + 225e-9
  let vout_held = -1
  let t_top = -1
  let t_cross = -1
  let t_last = -1
  meas tran vout_held find v(xcore.vout) at=$&t_hold
  meas tran t_top when v(xcore.s1_top_o)=0.9 fall=1 from=$&t_h4
  if t_top > 0
    let t_vxs = t_top + 0.5e-9
    meas tran vx_sampled find v(xcore.vx) at=$&t_vxs
    meas tran t_cross when v(xcore.vx)=$&vx_sampled fall=last from=$&t_h9 to=$&t_hold
    meas tran t_last when v(xcore.det)=0.9 fall=last from=$&t_h9 to=$&t_hold
  end
  if vout_held > 0 and t_cross > t_h9 and t_last > t_cross
    meas tran vout_cross find v(xcore.vout) at=$&t_cross
    let overshoot = vout_held - vout_cross
    let overshoots[frame] = overshoot
    echo "overshoot $&frame $&overshoot"
    let measured = measured + 1
  end
  if frame = 1 and t_last > t_h9
    let last_stop_ns = (t_last - t_start) * 1e9
  end
  let vin_now = vbase + residues[frame]
  echo "sample $&frame $&vin_now $&vout_held"
  let frame = frame + 1
end

* The top level (vout 1.30 V) is frame 1
if measured = 11
  let overshoot_spread_mv = 1000 * (vecmax(overshoots) - vecmin(overshoots))
  print overshoot_spread_mv
end
if last_stop_ns > 0
  print last_stop_ns
end
.endc
.end
