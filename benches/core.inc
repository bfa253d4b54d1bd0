* ---------------------------------------------------------------------------
* core.inc   pins, references, clock, time step and core for converter benches
* ---------------------------------------------------------------------------
* The including bench supplies vdda (VDD behind 1 ohm), drives the
* control lines of xcore, and sets the tolerances and the forcing periods
* approach_period, step_period and sample_period before this file.

* ---------------------------------------------------------------------------
* Time step
* ---------------------------------------------------------------------------
* Latch nodes of a few fF sit under the raised charge floor. Each latch
* output is also copied by a B source onto a 1 pF capacitor of its own, so
* that once a latch moves the truncation check holds the next steps short.
* It cannot reject the step in which a jump begins, because its tolerance
* grows with that step's own current, so the windows below shorten the step
* before each event. Nothing loads the core.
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

* Sines on further 1 pF capacitors hold the step small where an event sets
* a figure, gated by the state of the ramp. Every gate closes fully a
* margin short of its logic level and is clamped at zero, because
* supply_step moves the logic levels 50 mV off the nominal VDD, and a gate
* left a few per cent open held a 25 ps step through the rest of each
* stepped frame. The periods come from the including file. They are kept
* off whole fractions of the 1 ns step and of the 3.3 ns largest step of the
* tran lines, because a sine sampled once a period looks constant to the
* truncation check and forces nothing. The step comes out near a twelfth of
* the period.
*
* Approach: from the start of the ramp to the fine stop, weighted by how
* near vx is to its sampled level and falling off steeply beyond about
* 4 mV, so that both crossings are covered. Stage 1 of the detector sits at
* its own trip during the auto-zero, so its input less its output is
* (G1 + 1) times vx's distance from that level, zero at the crossing at
* every corner. The window opens a few ns before det rises, so that no step
* spans det's rise, the coarse stop and the arming of the fine latch
* together.
bnear  near  0 v = (v(xcore.xzcd.in1) - v(xcore.xzcd.xfe.out1)) / 0.02
bapp   appf  0 v = v(xcore.run) / {vdd} * max(0, 1 - 1.1 * v(xcore.xresamp.fstop) / {vdd})
+              / (1 + v(near) * v(near) * v(near) * v(near)) * sin(6.2832 * time / {approach_period})
capp   appf  0 1p

* Stops: from det's rise to about 2.5 ns after the coarse stop, which
* covers the arming of the fine latch (stopd lags the stop by 1.5 ns), and
* again from the start of det's fall to a few ns after the fine stop (an
* RC tail). Between the two only the approach window runs, as det holds
* high while vout ramps down.
rstd   mstop stopd 1.5k
cstd   stopd 0     1p
bwin   win   0 v = (min(1, 50 * v(xcore.det) / {vdd}) * min(1, max(0, 5 * (0.9 - v(stopd) / {vdd})))
+              + max(0, min(1, 20 * (0.96 - v(xcore.det) / {vdd}))) * v(xcore.xresamp.stop) / {vdd})
+              * max(0, 1 - 1.1 * v(xcore.xresamp.fstop) / {vdd}) * v(xcore.run) / {vdd}
rwin   win   winf 1k
cwin   winf  0 0.3p
bstep  stepf 0 v = min(1, max(v(win), v(winf))) * sin(6.2832 * time / {step_period})
cstep  stepf 0 1p

* Sampling: from the fall of s1_top at the core's pin, through the top
* plate's opening, until a few ns after the auto-zero has opened (az_o), so
* that the window follows the timing cell's delays at every corner. The
* floating nodes of the detector swing by hundreds of mV as the input gates
* open and the DAC is enabled, inside the window.
bsmpw  smpw  0 v = max(0, 1 - v(s1_top) / {vdd}) * v(xcore.az_o) / {vdd}
rsmpw  smpw  smpt 1k
csmpw  smpt  0 1p
bsmp   smpf  0 v = min(1, max(v(smpw), 2 * v(smpt))) * sin(6.2832 * time / {sample_period})
csmp   smpf  0 1p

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

