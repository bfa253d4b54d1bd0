===================
beazc architecture
===================

Revision 7. Revision 4 followed revision 3 of the plan with the changes made
while the first transistor-level converter was built: a reference node of
its own for each comparator, strobes timed from the DAC enable and the
request that travels with each trial, delays in the timing block set by the
bias, one bias from VREFH for every block, and a logic of two register
banks, one for each clock edge. Revision 5 replaces the single ramp with a
two-phase ramp, whose final stop no longer depends on how far the output
ran, and builds every timing delay from one delay element. Revision 6
auto-zeroes every stage of the zero-crossing detector, so that the
mismatch of its minimum-size devices no longer moves the trip, and holds
the simulator's time step small at each event that sets a figure.
Revision 7 draws the stage-1 array with C2. A delay element precharged to
VREFH and tripped at VCM was tried in the same revision and withdrawn
(design note 6.10).

1. Design
=========

beazc is a 10-bit, 2 MS/s pipelined SAR converter for SKY130 at 1.71 to
1.89 V and -40 to 105 C. Stage 1 is a 4-bit top-plate SAR on a 1 pF array of
16 cap_mim_m3_1 units (62.5 fF each, groups of 8, 4, 2 and 1 and a dummy
unit). The same array is C1 of a comparator-based switched-capacitor residue
amplifier of gain 8, whose output vout feeds stage 2, a 7-bit SAR on the 0.3
to 1.3 V span. One bit of stage 2 overlaps stage 1, so stage-1 decision
errors up to V_REF/32 are corrected digitally.

The virtual node vx is sampled at vcm_s while the bottom plates track VIN.
C2 (two units, C1/8) has its top plate on vx and its bottom plate on vout,
with no switch between them. vout is held at vrefl_s through sampling and the
stage-1 SAR. To amplify, vout is preset to 0.25 V and ramped in two phases.
In the coarse phase an always-on PMOS current source is steered into vout
until the zero-crossing detector sees vx return to its sampled level (det
rises). In the fine phase a small NMOS sink, a quarter of the net coarse
current, ramps vout back down until vx recrosses its level the other way
(det falls). The charge on vx is then what it was at sampling, so every
parasitic on vx cancels and

  vout = VREFL + (C1/C2) (VIN - k1 V_REF/16),  with k1 the stage-1 code.

Stage 2 quantises vout - VREFL in steps of 7.8125 mV, and the output code is
DOUT = min(1023, 64 k1 + k2), with k1 delayed one conversion to meet its k2.

The final overshoot is the fine rate times the detector's delay. With one
phase, the detector's delay grew with the run-up, from 0.79 ns for the
lowest level to 1.77 ns for the highest at tt, and the overshoot with it
from 5.3 to 14.3 mV. The fine phase always starts from a small run-up (the
coarse overshoot, 0.5 to 2 mV at vx) at a fixed, slow rate, so its
overshoot is nearly the same at every level and is removed with the offset.

2. Blocks
=========

Each analog block is one SPICE subcircuit in ``cells/``. ``cells/beazc_core.sp``
joins them, with a sky130_fd_sc_hd buffer on every control line from the
logic. The blocks are listed in the table below.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 12 50 38

   * - Block
     - Contents
     - Ports
   * - caparray
     - C1 groups 8, 4, 2, 1 and dummy, C2 of 2 units, one top plate vx
     - vx b8 b4 b2 b1 bd vout
   * - sar1_dac
     - lvt input transmission gates, lvt PMOS VREF switches, VSS switches,
       dummy switch to VCM, top-plate switch of vx and the matched switch and
       capacitor of the reference node vr1 (18 units and a trim unit)
     - VDD VSS vin vref vcm vcm_s vx vr1 p8 p4 p2 p1 pd top trk en b3 b2 b1
       b0 half
   * - comparator
     - preamplifier (lvt PMOS pair, lvt diode loads, 10 uA from vbp) in
       front of an NMOS-input StrongARM and an SR latch; one for each stage
     - VDD VSS vbp inp inn stb out
   * - zcd
     - C_AZ of about 1 pF, two diode-loaded lvt gain stages each
       AC-coupled and auto-zeroed, a cascoded decision stage whose trip is
       stored on C_O at the end of the auto-zero, a NOR that makes det
     - VDD VSS vx det az vbn vbp
   * - resamp
     - bias from VREFH through res_high_po (vbn, vbp for every block), long-L
       PMOS source and its steering pair, fine NMOS sink and its steering
       pair, coarse and fine stop latches, hold and preset switches
     - VDD VSS vrefh vout vrefl_s vpre det hold pre run vbn vbp
   * - sar2_dac
     - 7-bit array of about 0.3 pF, tracking switches from vout, VREFL and
       VREFH switches, top-plate switch and the matched reference node vr2
     - VDD VSS vout vrefl vrefh vcm_s top2 vr2 top trk en b6 .. b0
   * - refs
     - vcm_s and vrefl_s, RC-filtered copies with about 10 ns and 10 pF and
       no DC load; the 0.25 V tap vpre on VREFL; decoupling of the four pins
     - VDD VSS vref vcm vrefl vrefh vcm_s vrefl_s vpre
   * - timing
     - ordering delays and strobe pulses from kit gates and stages starved
       by the bias
     - VDD VSS vbn vbp, nine buffered controls in, twelve ordered controls
       out

Comparator 1 compares vx with vr1 (out = 1 keeps the trial bit), and
comparator 2 compares the stage-2 top plate top2 with vr2. The continuously
biased preamplifier keeps the StrongARM's switching charge off the floating
input nodes, whose bottom plates sit behind switch resistance. Each reference
node is sampled from vcm_s at the same instant as the node it is compared
with, through a matched switch, and then floats. The kick of the input pair
and the injection of the switches are then common mode, and a disturbance of
vcm_s after sampling reaches neither input.

The detector has three auto-zero loops, all opened by az just after the
stage-1 top plate. Stage 1 is closed from its output to its input through
C_AZ on vx, stage 2 from its output to its input through a 62.5 fF
capacitor from stage 1's output, and the decision stage stores stage 2's
output level on C_O as its own trip. The minimum-size devices mismatch by
tens of mV, and with stage 2 coupled directly to stage 1 the trip spread
about 11 mV at vx over mismatch. With every stage auto-zeroed, only the
charge of the three switches as they open is left, each with a dummy
driven one kit inverter later.

3. Frame
========

Each bit takes one half-cycle of the 20 MHz clock, so a conversion is twenty
half-cycles h0 to h19 (t = 25 ns x h). The logic's outputs over one frame are
listed below.

.. list-table:: Logic outputs by half-cycle
   :header-rows: 1
   :widths: 14 86

   * - Line
     - Level
   * - s1_top, s1_track
     - 1 at h0 to h3
   * - s1_b
     - trials 1000 at h4, then one bit a half-cycle to h7; final k1 from h8
   * - s1_half
     - 1 at h4 to h7 (dummy at VCM during the SAR), 0 otherwise (dummy at
       VSS through amplification; the DAC is off while the plates track)
   * - cmp1_en
     - 1 at h4 and h6, 0 otherwise, so it changes with each stage-1 trial
   * - amp_hold, amp_preset, amp_run
     - hold at h0 to h7, preset at h8, run at h9 to h19
   * - s2_top, s2_track
     - top 0 at h0 to h6; track 0 at h0 to h7
   * - s2_b
     - trials 1000000 at h0, then one bit a half-cycle to h6; 0 from h7
   * - cmp2_en
     - 1 at h0, h2, h4, h6 and h7, 0 otherwise

The timing block orders the changes made on one edge. At h0 the stage-2 top
plate opens first, its tracking switches about 1.5 ns later (Dn), and the
stage-2 DAC is enabled after them. vout's hold, vx's and vr1's reset, the
auto-zero and the input gates follow after about 3 ns (Dr), at least 1 ns
after the tracking switches opened. At h4 the stage-1 top plate opens first,
the auto-zero about Dn later, the input gates 2 Dn later, and the stage-1 DAC
is enabled after them. At h8 the hold opens and the preset closes Dn later.
At h9 the preset opens and the source is steered into vout Dn later. The DAC
enables never overlap the tracking switches.

Each comparator is strobed by a pulse that starts 8 to 12 ns after an edge of
its request, req1 = cmp1_en AND s1_en_o and req2 = cmp2_en AND s2_en_o, and
lasts about 4 ns. The first trial of a stage therefore gets its strobe from
the DAC enable that applies it, after the ordering steps, and every later
trial from the request edge that leaves the logic with the trial through an
identical buffer. The decision is read on the next clock edge. The strobe
delays are built from one delay element, in which a mirror of vbn
discharges NMOS gate capacitance from VDD until a current comparator flips
near vbn. The delay goes as C (VDD - vbn) / I with I = (VREFH - vbn) / R, so
the bias current and the swing fall together at the slow corners and rise
together at the fast one. Plain kit-cell delays spread about 2 to 1 between
ff_hot and ss_cold, and MIM-capacitor delays 1.7 to 1. The detector
stops the ramp through the stop latches in resamp, never through the logic.

The ramp runs while amp_run is high (h9 to h19), in the two phases listed
below.

.. list-table:: Ramp phases
   :header-rows: 1
   :widths: 18 30 52

   * - Phase
     - Current on vout
     - Ends
   * - coarse
     - source less sink, 12 mV/ns up at tt
     - det rises: the coarse latch steers the source to its dump
   * - fine
     - sink alone, a quarter of the coarse rate, down
     - det falls, once the fine latch is armed: the sink is steered to its
       dump
   * - held
     - none
     - amp_run falls at h0 and both latches reset

The sink stays on vout from h9 through the coarse phase, so its switch moves
only at the start of the ramp, where any injection is undone by the ramp,
and at the fine stop. The fine latch is armed about 1 ns (four loaded
inverters) after the coarse stop, so that a short disturbance of det at the
coarse stop cannot end the fine phase. The fine rate is at least a fifth of
the coarse rate, which keeps the fine stop before 480 ns at every corner
with a coarse rate down to 4.5 mV/ns.

4. Logic
========

The logic is SystemVerilog in ``rtl/``. It keeps one register bank on the
rising edge and one on the falling edge, and each control line is the XOR of
its two bank bits. Each line changes on one edge at a time, so the XOR is
free of glitches. The decisions of each stage are held the same way. A
falling edge that comes before the first rising edge after reset keeps the
reset word, so frame 0 begins cleanly at the first rising edge. The code of
frame n is written at h7 of frame n + 1 with ``dvalid``. After reset,
``dvalid`` also rises at h7 of frame 0 with a ``dout`` that belongs to no
sample: the stage-1 code that it adds, that of the frame before, still holds
its reset value 0, and stage 2 converts the vout held since reset, so that
``dout`` lies between 0 and 127. The first code, that of frame 0, comes at h7
of frame 1. A one-vector wrapper (4 inputs, 32 outputs)
serves ngspice's d_cosim through Verilator.

5. Bias and references
======================

resamp sets one current from VREFH through res_high_po into a diode and
mirrors it onto vbn and vbp (5 uA at tt). The detector, the timing block and
the ramp source and the fine sink take their currents from these lines. No
block is self-biased: the master current is forced by VREFH through the
resistor, so the bias has one operating point and needs no start-up circuit.
The stop latches are reset by amp_run every frame, and the logic by rst_n.
No DC current is drawn from VREF. The 0.25 V preset tap is a
res_high_po divider on VREFL of about 3 uA.

6. Verification
===============

Every bench drives the pins through the source impedances of the
specification (VDD behind 1 ohm, VIN behind 500 ohm, references behind
50 ohm, the clock behind 50 ohm into a kit buffer). The benches and their
figures are listed below.

.. list-table:: Benches
   :header-rows: 1
   :widths: 15 55 30

   * - Bench
     - What it runs
     - Figures
   * - convert
     - Whole converter with the logic in d_cosim, six DC inputs alternating
       high and low, two 1.5 mV from stage-1 levels, one step landing before
       h0 while stage 2 samples a vout of 0.77 V
     - code_error_lsb, power_mw, vout_sample_shift_mv
   * - residue
     - k1 forced to 7, eleven inputs in alternating order in frames 0 to
       10, three at the bottom of the range, on bench controls with stage 2
       idle
     - linearity_mv, offset_in_mv, overshoot_spread_mv, last_stop_ns
   * - supply_step
     - Mid-range input on bench controls, 50 mV supply steps during track:
       toward 1.8 V and back, then the other way and back where the range
       allows (up and down at 1.80 V); the largest absolute shift is the
       figure
     - shift_mv
   * - gain
     - Two inputs at 62.5 mV +/- 50 mV residue in frames 0 and 1 on bench
       controls, over 30 mismatch samples
     - gain
   * - comparator, zcd, timing, resamp, sar1_dac, sar2_dac, refs
     - Each block on its in-circuit neighbours or their stand-ins
     - the block's own rows
   * - power_up
     - VDD from 0 in 10 us behind its 1 ohm, references and VIN ramping
       with it, the logic's outputs on the ramping supply through kit
       buffers, reset held until 2 us after VDD is up, then six conversions
       from the first frame (``runs/crossings.toml``, outside CI)
     - bias values at the end of the ramp, code_error_lsb, bias_drift_mv

Every error figure with only a maximum is a worst absolute value.
``make crossings`` runs every block bench once at the four crossings of the
specification's ranges that the sign-off corners leave out, and the
power-up bench, and writes ``doc/crossings.rst``.

The converter benches hold the time step small only where an event sets
a figure, and take steps of up to 3.3 ns elsewhere. A sine on a bench
capacitor, driven by a B source and gated by the state of the circuit,
holds the step near a twelfth of its period. The windows are listed below.

.. list-table:: Forced time step
   :header-rows: 1
   :widths: 18 52 30

   * - Window
     - Open
     - Period
   * - sampling
     - from the fall of s1_top at the pin to a few ns after the auto-zero
       has opened, about 100.8 to 106 ns into each frame
     - sample_period
   * - approach
     - from the start of the ramp to the fine stop, weighted by how near
       vx is to its sampled level (stage 1 of the detector, input less
       output)
     - approach_period
   * - stops
     - from det's rise to about 2.5 ns after the coarse stop, and from the
       start of det's fall to a few ns after the fine stop
     - step_period
   * - strobes, stage-2 sample (``convert`` only)
     - about 2 ns after each strobe edge, and 0.5 to 4 ns into each frame
     - strobe_period; sample_period

Each bench sets its own tolerance and periods, listed below. The benches
on bench controls resolve vout to a few tenths of a mV, while convert reads
codes, whose LSB is 7.8 mV at vout.

.. list-table:: Tolerances and periods
   :header-rows: 1
   :widths: 34 12 14 14 14 12

   * - Benches
     - reltol
     - approach
     - stops
     - sampling
     - strobes
   * - residue, gain, supply_step (``amp.inc``)
     - 3e-4
     - 1.236 ns
     - 0.191 ns
     - 0.191 ns
     - none
   * - convert (``frame.inc``)
     - 1e-3
     - 1.236 ns
     - 1.236 ns
     - 0.618 ns
     - 1.236 ns

No period is a whole fraction of the 1 ns step or of the 3.3 ns largest
step, because a sine sampled once a period looks constant to the truncation
check. The approach window exists because the check cannot reject the step
in which a latch jumps, as its tolerance grows with that step's own current:
one 1 ns step once spanned det's rise, the coarse stop and the arming of the
fine latch, so the fine latch set at the coarse stop. At reltol 1e-3 a held
vout drifted by 0.4 mV in 150 ns, which matters to the amplifier benches
only. ``make step-check`` runs residue and convert at tt again with every
period halved and records the change of every level and code in the design
notes.

Frame 0 of each converter bench starts from the operating point and is
measured: a frame that follows it at the same input gives the same vout
within 0.05 mV.

7. Layout
=========

The stage-1 array with C2 (caparray) is drawn by ``layout/caparray.tcl`` in
Magic from the kit's own MIM generator, one 5.44 um unit instanced 42
times on a 10 um by 7 um grid (``make layout`` writes
``build/layout/caparray.gds``). The 18 units of C1 and C2 fill an inner
block of four rows and five columns, ringed by dummy units whose plates are
both on VSS, and two more dummies complete the block. The block is listed
below, bottom row first. Every group is symmetric about the block's centre.

.. list-table:: Inner block of the array, bottom row first
   :header-rows: 0

   * - VSS
     - b4
     - b2
     - b4
     - b8
   * - vout
     - b8
     - b1
     - b8
     - b8
   * - b8
     - b8
     - bd
     - b8
     - vout
   * - b8
     - b4
     - b2
     - b4
     - VSS

The top plates (vx) are joined by metal4 straps down each column and a
metal5 bus over the top dummy row, where the vx port lies. Each bottom plate
drops to metal2 under its own metal4 tab, runs into the gap on its right and
down a metal1 track to a metal3 bus below the array, where the ports b8,
b4, b2, b1, bd, vout and VSS lie. The C2 units sit on the block's left and
right edges, so their tracks leave through gaps that no vx strap crosses.
The cell measures 3514 um2.

Extracted (``signoff run signoff/caparray.toml``, which also passes DRC in
KLayout and Magic and LVS), C1 is 1056.5 fF and C2 131.84 fF at tt, a ratio
of 8.0136. Magic gives every unit about 3.5 fF from its top plate to its
own bottom plate outside the device (3.43 fF for each C2 unit, 3.60 and
3.65 fF for the single units on b1 and bd), so the 6.85 fF it finds between
vx and vout is that of the two C2 units' own edges, and the wiring adds no
coupling that stands out from the spread between units.

.. image:: caparray_layout.png
   :width: 90 %
