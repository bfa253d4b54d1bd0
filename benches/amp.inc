* ---------------------------------------------------------------------------
* amp.inc   core driven by bench controls, residue amplifier only
* ---------------------------------------------------------------------------
* The including bench supplies vdda (VDD behind 1 ohm) and the stage-1 bit
* lines s1_b3..s1_b0. The logic's frame is replayed by pulse sources with
* 0.3 ns edges, 0.8 ns after each clock edge as the logic's outputs arrive.
* Neither comparator is strobed and stage 2 does not convert, so the run
* holds only the sampling, the ramp and their switching.

* ---------------------------------------------------------------------------
* Tolerances and forcing periods
* ---------------------------------------------------------------------------
* These benches resolve vout to a few tenths of a mV. At the default reltol
* of 1e-3 a held vout drifted by 0.4 mV in 150 ns. A sampling period of
* 0.382 ns moved the lowest level by 0.67 mV against 0.191 ns, and 0.0955
* and 0.0477 ns moved it by 0.02 mV at most. chgtol sets the charge floor of
* the truncation check: the default held the steps of small gate nodes and
* doubled the time points of the switching phases. step-check halves the
* three periods.
.options reltol=3e-4 chgtol=1e-13 klu
.param approach_period = 1.236n
.param step_period     = 0.191n
.param sample_period   = 0.191n

.include $ROOT/benches/core.inc

* ---------------------------------------------------------------------------
* Frame, h0 of frame f at 60 ns + 500 ns x f
* ---------------------------------------------------------------------------
vs1top  s1_top     0 pulse(0 {vdd}  60.8n 0.3n 0.3n  99.7n 500n)
vs1trk  s1_track   0 pulse(0 {vdd}  60.8n 0.3n 0.3n  99.7n 500n)
vs1half s1_half    0 pulse(0 {vdd} 160.8n 0.3n 0.3n  99.7n 500n)
vhold   amp_hold   0 pulse(0 {vdd}  60.8n 0.3n 0.3n 199.7n 500n)
vpreset amp_preset 0 pulse(0 {vdd} 260.8n 0.3n 0.3n  24.7n 500n)
vrun    amp_run    0 pulse(0 {vdd} 285.8n 0.3n 0.3n 274.7n 500n)
vs2top  s2_top     0 pulse(0 {vdd} 235.8n 0.3n 0.3n 324.7n 500n)
vs2trk  s2_track   0 pulse(0 {vdd} 260.8n 0.3n 0.3n 299.7n 500n)

* Idle lines
vcmp1en cmp1_en 0 0
vcmp2en cmp2_en 0 0
vs2b6   s2_b6   0 0
vs2b5   s2_b5   0 0
vs2b4   s2_b4   0 0
vs2b3   s2_b3   0 0
vs2b2   s2_b2   0 0
vs2b1   s2_b1   0 0
vs2b0   s2_b0   0 0
