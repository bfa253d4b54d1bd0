* ---------------------------------------------------------------------------
* core.inc   pins, references, clock, time step and core for converter benches
* ---------------------------------------------------------------------------
* The including bench supplies vdda (VDD behind 1 ohm) and drives the
* control lines of xcore.

* chgtol raises the charge floor of the truncation check to reltol x chgtol
* = 0.1 fC (under 0.1 uV on vx). The default floor held the steps of small
* gate nodes and doubled the time points of the switching phases.
.options reltol=1e-3 chgtol=1e-13 klu

* ---------------------------------------------------------------------------
* Time step
* ---------------------------------------------------------------------------
* Latch nodes of a few fF sit under the raised charge floor, so a step could
* carry a latch across to its other state before its input had moved. Each
* latch output is copied by a B source onto a 1 pF capacitor of its own: any
* jump of the latch is then a large charge step, which the truncation check
* rejects and resolves with small steps. Nothing loads the core.
bmdet  mdet  0 v = v(xcore.det)
cmdet  mdet  0 1p
bmstop mstop 0 v = v(xcore.xresamp.stop)
cmstop mstop 0 1p
bmfine mfine 0 v = v(xcore.xresamp.fstop)
cmfine mfine 0 1p
bmq1   mq1   0 v = v(xcore.xcmp1.q)
cmq1   mq1   0 1p
bmq2   mq2   0 v = v(xcore.xcmp2.q)
cmq2   mq2   0 1p

* Through the fine phase, from det's rise or the coarse stop to a few ns
* after the fine stop, a sine of period step_period on another 1 pF
* capacitor holds the step near step_period / 20, so the slow fall of det
* and the fine stop are resolved. Elsewhere the step grows to the 1 ns of
* each deck's tran line. step-check halves step_period.
.param step_period = 1n
bwin   win   0 v = min(1, 50 * v(xcore.det) / {vdd} + v(xcore.xresamp.stop) / {vdd})
+              * (1 - v(xcore.xresamp.fstop) / {vdd}) * v(xcore.run) / {vdd}
rwin   win   winf 1k
cwin   winf  0 0.3p
bstep  stepf 0 v = min(1, max(v(win), v(winf))) * sin(6.2832 * time / {step_period})
cstep  stepf 0 1p

* References behind 50 ohm
vref_src  vref_src  0 {vref}
vcm_src   vcm_src   0 {vcm}
vrefl_src vrefl_src 0 {vrefl}
vrefh_src vrefh_src 0 {vrefh}
rref      vref_src  vref_pin  50
rcm       vcm_src   vcm_pin   50
rrefl     vrefl_src vrefl_pin 50
rrefh     vrefh_src vrefh_pin 50

* 20 MHz clock behind 50 ohm, first rising edge at 10 ns
vclk clk_src 0 pulse(0 {vdd} 9.5n 1n 1n 24n 50n)
rclk clk_src clk_pin 50

* Core
.include $ROOT/cells/beazc_core.sp
xcore vdda 0 vin vref_pin vcm_pin vrefl_pin vrefh_pin clk_pin clk_o
+ s1_top s1_track s1_b3 s1_b2 s1_b1 s1_b0 s1_half cmp1_en amp_hold amp_preset amp_run
+ s2_top s2_track s2_b6 s2_b5 s2_b4 s2_b3 s2_b2 s2_b1 s2_b0 cmp2_en cmp1 cmp2 beazc_core

