beazc residue: amplifier transfer with k1 forced to 7, stage 2 converting
* ---------------------------------------------------------------------------
* residue.sp   residue transfer over VCM +/- VREF/16
* ---------------------------------------------------------------------------

.include $ROOT/benches/frame.inc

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
* Seventeen levels in alternating order, three of them at the bottom of the
* range (vout 0.30, 0.31 and 0.33 V), each stepped at h1 of its own frame.
* Frames 0 and 1 are discarded.
.param vbase = {7*vref/16}
.param r2  = 0.0000
.param r3  = 0.1250
.param r4  = 0.00125
.param r5  = 0.12125
.param r6  = 0.00375
.param r7  = 0.11625
.param r8  = 0.0125
.param r9  = 0.10875
.param r10 = 0.02125
.param r11 = 0.1000
.param r12 = 0.03125
.param r13 = 0.0900
.param r14 = 0.04000
.param r15 = 0.0800
.param r16 = 0.0500
.param r17 = 0.0700
.param r18 = 0.0600

vin_src vin_pin 0 pwl(0 {vbase+r18}
+  585n {vbase+r18}  587n {vbase+r17}
+ 1085n {vbase+r17} 1087n {vbase+r2}
+ 1585n {vbase+r2}  1587n {vbase+r3}
+ 2085n {vbase+r3}  2087n {vbase+r4}
+ 2585n {vbase+r4}  2587n {vbase+r5}
+ 3085n {vbase+r5}  3087n {vbase+r6}
+ 3585n {vbase+r6}  3587n {vbase+r7}
+ 4085n {vbase+r7}  4087n {vbase+r8}
+ 4585n {vbase+r8}  4587n {vbase+r9}
+ 5085n {vbase+r9}  5087n {vbase+r10}
+ 5585n {vbase+r10} 5587n {vbase+r11}
+ 6085n {vbase+r11} 6087n {vbase+r12}
+ 6585n {vbase+r12} 6587n {vbase+r13}
+ 7085n {vbase+r13} 7087n {vbase+r14}
+ 7585n {vbase+r14} 7587n {vbase+r15}
+ 8085n {vbase+r15} 8087n {vbase+r16}
+ 8585n {vbase+r16} 8587n {vbase+r17}
+ 9085n {vbase+r17} 9087n {vbase+r18})
rvin vin_pin vin 500

.csparam vbase = {vbase}
.csparam r2 = {r2}
.csparam r3 = {r3}
.csparam r4 = {r4}
.csparam r5 = {r5}
.csparam r6 = {r6}
.csparam r7 = {r7}
.csparam r8 = {r8}
.csparam r9 = {r9}
.csparam r10 = {r10}
.csparam r11 = {r11}
.csparam r12 = {r12}
.csparam r13 = {r13}
.csparam r14 = {r14}
.csparam r15 = {r15}
.csparam r16 = {r16}
.csparam r17 = {r17}
.csparam r18 = {r18}
.csparam vrefl_nominal = {vrefl}

* ---------------------------------------------------------------------------
* Run and samples
* ---------------------------------------------------------------------------
.control
save v(xcore.vout)
tran 1n 9560n

compose residues values $&r2 $&r3 $&r4 $&r5 $&r6 $&r7 $&r8 $&r9 $&r10 $&r11 $&r12 $&r13 $&r14 $&r15 $&r16 $&r17 $&r18
echo "reference $&vrefl_nominal $&vbase"

* vout 5 ns before stage 2 samples it. The logic's own k1 comes from the
* idle stage-1 comparator here, so its output code is not read.
let frame = 2
while frame <= 18
  let t_hold = 555e-9 + 500e-9 * frame
  meas tran vout_held find v(xcore.vout) at=$&t_hold
  let vin_now = vbase + residues[frame - 2]
  echo "sample $&frame $&vin_now $&vout_held"
  let frame = frame + 1
end
.endc
.end
