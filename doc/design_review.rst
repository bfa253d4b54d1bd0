==========================
beazc design review record
==========================

1. Findings on the plan
=======================

The plan was reviewed before design by reviewers who had only the
specification and the plan. Each finding below came with a failing case
worked by hand. Severity is serious where a locked row is missed or the
converter fails, and moderate where margin is lost. The last column names
the bench, row or run that covers the finding; a row in ``signoff/pending``
means that run is not met yet.

.. list-table:: Findings R1 to R17
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - R1
     - Ten one-bit cycles left 125 ns of ramp, and a bias of (VREF - VGS)/R
       ramped at 7.3 to 7.9 mV/ns at ss_cold against 8.6 mV/ns needed, so a
       1.3 V target stopped near 1.18 V.
     - serious
     - Two decisions a clock cycle, strobes from the timing block, ramp
       window 225 to 490 ns (4.1 mV/ns needed).
     - ``residue`` top input (vout 1.30 V) at every corner; project rows
       ``ramp_rate`` and ``ramp_run_to_det`` (``resamp`` bench) at every
       corner.
   * - R2
     - At ss_cold 1.71 V regular-threshold transmission gates stop
       conducting near 0.85 V, so the input and VREF switches and the
       stage-2 tracking switch stall or lag with level.
     - serious
     - lvt input gates and VREF switches sized at ss_cold, stage-2 tracking
       path of lvt devices, C2 tied to vout with no switch, stage-2 array
       of about 0.3 pF.
     - ``sar1_dac`` and ``sar2_dac`` on-resistance rows at every corner;
       ``convert`` input 0.9612 V at every corner; ``residue`` at tt and
       ss_cold.
   * - R3
     - The stage-2 array joined vout at the previous DAC levels and a slow
       preset carried the previous sample (k2 = 23 for 2).
     - serious
     - vout held at vrefl_s through sampling and SAR, stage-2 plates to
       VREFL before they join vout, preset from a decoupled 0.25 V tap.
     - ``residue`` in alternating high and low order; ``convert`` inputs
       alternate high and low.
   * - R4
     - The lowest residues lose the detector's run-in, reading 4.4 mV low
       at tt and up to 9.7 mV low at ff_hot.
     - serious
     - No deliberate skew, always-on source steered at full current,
       detector settled within the 50 mV run-up.
     - ``residue`` points at vout 0.30, 0.31 and 0.33 V at every corner.
   * - R5
     - The stage-1 comparator's tail kicks the floating vx by about 8 mV,
       the same sign each decision.
     - serious
     - Comparator 1 compares vx with its own floating reference node vr1,
       sampled from vcm_s with vx and matched to it.
     - ``comparator`` bench on in-circuit impedances (row
       ``comparator_offset``); ``convert`` inputs 279.75 and 532.75 mV,
       1.5 mV from stage-1 levels.
   * - R6
     - C2 sampled VREFL while stage 2 switched it, moving vout by up to
       0.8 LSB with the previous code.
     - serious
     - Filtered copies vcm_s and vrefl_s with no DC load feed every
       sampling node.
     - ``residue`` with stage 2 converting, in alternating order.
   * - R7
     - At the end of cycle 9 the stage-2 top plate, tracking switches and
       b1 trial moved on one edge, so 100 ps of wrong order lost 6 LSB.
     - serious
     - The timing block opens top plates first, auto-zero next, then the
       tracking switches and first trial, at least 1 ns apart.
     - ``convert`` at every corner; project row ``timing_order`` at every
       corner.
   * - R8
     - A self-biased detector inverter has 0.02 V of headroom at ss_cold,
       and a supply step changes its current 2.4 times.
     - serious
     - Inverter 1 current-starved from the bias, lvt devices, supply step
       while the detector auto-zeroes.
     - Project rows ``zcd_delay``, ``zcd_tau`` and ``zcd_supply`` at every
       corner; ``supply_step`` at every corner.
   * - R9
     - A ramp bias from VREF draws 8 to 15 uA, a stage-1 gain error of about
       1 LSB at k1 = 15.
     - moderate
     - Bias from VREFH, 0.25 V tap on VREFL, no DC current from VREF.
     - ``convert`` prints the DC current of each reference; ``refs`` row
       ``refs_vref_current``.
   * - R10
     - A 0.2 pF auto-zero capacitor samples about 160 uV at 105 C.
     - moderate
     - C_AZ of about 1 pF; detector noise from ``.noise`` as an estimate.
     - Not run yet: the ``.noise`` estimate feeds the model's stretch row
       ``sndr``, and the model is listed in ``signoff/pending`` as not
       built.
   * - R11
     - Each 1 fF from vx to vout outside C2 is 0.8 % of gain.
     - moderate
     - vout routed outside the vx footprint, extracted coupling under
       0.3 fF.
     - Extracted ``residue`` and the caparray layout configuration, listed
       in ``signoff/pending`` until the layout exists.
   * - R12
     - The power row left out the logic, whose clock tree alone is about
       40 uW.
     - moderate
     - The row covers VDD and the four references; the logic's power comes
       from the flow.
     - ``convert`` row ``power``; the flow's power is listed in
       ``signoff/pending``.
   * - R13
     - 160 CPU-minutes of CI is 80 minutes on 2 cores.
     - moderate
     - CI budget 120 CPU-minutes, convert timed at tt first, bisection
       within one run a sample.
     - ``convert`` prints ``run_minutes``; the README records it.
   * - R14
     - With vx and vout floating, input gates closing before stage 2
       samples move vout by 17 mV (2.2 LSB) at VIN = 0.95 V.
     - serious
     - Stage-2 top plate first, its tracking switches next, and vout's hold,
       vx's reset, auto-zero and the input gates at least 1 ns later.
     - ``convert`` with input 0.9612 V at every corner; project row
       ``convert_sample_still`` (vout at the stage-2 sampling edge against
       5 ns earlier).
   * - R15
     - A strobe 5 ns after the clock edge leaves the DAC 3 ns, and a
       stage-2 DAC with a 1.44 ns time constant reads 96 for 92.
     - serious
     - Each strobe timed from its trial's buffered edge, 8 to 12 ns; DACs
       settled 5 ns after the switch-gate edge.
     - Project rows ``sar1_settle``, ``sar2_settle`` and
       ``timing_strobe_early`` / ``timing_strobe_late`` at every corner;
       ``convert`` frame 2 (vout 0.778 V, 22 mV below the first stage-2
       level) at every corner, ff_hot included.
   * - R16
     - Stage-1 trials couple through C2 into the vrefl_s capacitor and leave
       1.4 to 3.8 mV at vx at the strobe.
     - moderate
     - vrefl_s of at least 5 pF with a time constant of about 10 ns.
     - ``comparator`` bench with C2, hold switch and vrefl_s on vx, trip
       point found with the trial stepped both ways.
   * - R17
     - A detector time constant of 1 ns reaches 0.948 of its steady delay
       within the 2 ns run-up, 1.3 mV low at vout.
     - moderate
     - Detector time constant of 0.5 ns or less at every corner.
     - ``residue`` bottom points at every corner; project row ``zcd_tau``.

2. Cases from the second review
===============================

A second reading of the plan and the specification gave three more cases.
Each was checked by the shortest run that shows it, as recorded below.

.. list-table:: Second-review cases
   :header-rows: 1
   :widths: 5 32 10 27 26

   * - Id
     - Failing case
     - Outcome
     - Fix taken
     - Test or run
   * - S1
     - Comparator 2 had no reference but vcm_s. When vx joins vcm_s at h0
       and the plates swing to a new input, vcm_s is still disturbed at the
       b1 strobe, so a vout just below 0.8 V is read above it.
     - held, serious
     - Each comparator compares against its own reference node (vr1, vr2),
       sampled from vcm_s with its input node and then floating.
     - ``convert`` frame 2 (VIN 0.4962 V, vout 0.778 V) with the step to
       0.9612 V landing at h12, before h0. At tt on the schematic, a copy of
       the core with comparator 2 on vcm_s read 512 with vcm_s 17.7 mV high
       at the strobe; the core as built reads 508, the ideal code.
   * - S2
     - supply_step had only a maximum, so a large negative shift could pass,
       and a step toward 1.8 V has no direction at 1.80 V.
     - held, moderate
     - ``shift_mv`` is the largest absolute shift between neighbouring
       frames; the supply steps toward 1.8 V and back, then the other way
       and back where the range allows (up and down at tt).
     - ``supply_step`` at every corner.
   * - S3
     - Plain kit-cell delays spread about 2 to 1 from ff_hot to ss_cold, so
       no chain holds the strobe within 8 to 12 ns at every corner.
     - held, moderate
     - Strobe and ordering delays are MIM capacitors charged by 5 uA mirrors
       of the bias, with the delay printed at every corner.
     - Project rows ``timing_strobe_early`` and ``timing_strobe_late`` at
       every corner. The starved delays still spread about 1.7 to 1 (with an
       ideal bias, ``timing`` bench), so the late row misses at ss_cold and
       is listed in ``signoff/pending``.

3. Review of revision 4
=======================

Revision 4 of the architecture (``doc/architecture.rst``) was reviewed in
the same way by one reviewer who had only the specification and the
revision. Two faults were reported.

.. list-table:: Findings on revision 4
   :header-rows: 1
   :widths: 5 32 10 27 26

   * - Id
     - Failing case
     - Outcome
     - Fix taken
     - Test or run
   * - A1
     - A detector inverter starved on both rails is a node of about 1 Mohm
       in auto-zero, so with C_AZ of 1 pF the loop settles in about 1 us,
       and a 50 mV supply step leaves about 20 mV of threshold error.
     - already handled
     - Inverter 1 is starved on its PMOS side only and loaded by res_high_po
       to a replica level, so the auto-zero node sits at about 1/gm.
     - Locked row ``zcd_autozero`` and project row ``zcd_supply`` at every
       corner; ``supply_step`` at every corner.
   * - A2
     - A delay set by (VREFH - VGS)/R spreads about 1.9 to 1 with the
       resistor and diode corners, so the 8 to 12 ns strobe window is not
       held, and the first stage-1 strobe at ss_cold leaves about 3.7 ns to
       the next edge.
     - held, moderate
     - None yet. The timing rows keep the 8 to 12 ns window.
     - ``timing_strobe_late``, ``timing_strobe_end`` and
       ``timing_capture`` at ss_cold, listed in ``signoff/pending``.

4. Review of the first whole converter
======================================

The first converter on transistors was reviewed by reading its cells and
benches and by rerunning the residue bench at tt on copies that changed only
simulator settings or saved nodes. The findings and the two-phase ramp they
led to are listed below, followed by the findings on that ramp, which was
checked by hand before it was built.

.. list-table:: Findings on the first converter
   :header-rows: 1
   :widths: 5 32 10 27 26

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - V1
     - ``tran 1n`` with no largest step let the detector's edge, the stop
       latch and the steering switch fall inside one step; single residue
       levels moved by up to 9.7 mV with a change of chgtol alone.
     - serious
     - The converter benches force a small step in windows around the
       sampling, the approach to the coarse stop, the fine phase and, in
       ``convert``, each strobe and stage 2's sample, with periods off the
       1 ns grid, and run at reltol 3e-4 (design notes 5.1, 5.3 and 5.4).
     - ``make step-check``: residue and convert at tt with every forcing
       period halved, results in design note 5.2 (residue levels move by
       up to 0.44 mV, no code changes).
   * - V2
     - With accurate steps the detector's delay grew from 0.79 to 1.77 ns
       with the run-up, and the overshoot from 5.3 to 14.3 mV, a compressive
       residue curve of +/- 4.3 mV.
     - serious
     - Two-phase ramp (revision 5): coarse source up to the crossing, then a
       quarter-rate sink down to the opposite crossing.
     - ``residue`` at every corner with the project rows
       ``residue_overshoot_spread`` and ``residue_last_stop``;
       ``residue_gain``.
   * - V3
     - The coarse slope fell from 10.85 to 10.35 mV/ns above 0.9 V as the
       steering PMOS left saturation.
     - moderate
     - The coarse slope no longer sets the final level. The fine slope, which
       does, is held by a sink whose switch is a cascode at high vout.
     - ``resamp`` rows ``ramp_ratio`` (coarse, 0.4 and 1.3 V) and
       ``ramp_fine_ratio`` (fine slope at the two targets).
   * - V4
     - With resolved steps residue took 22.7 minutes at tt, and the two
       30-sample benches about 3.5 and 2.5 minutes a sample.
     - serious
     - Steps forced only at the events, residue on eleven levels in frames
       1 to 11 on bench controls, gain on frames 1 and 2, comparator offset
       from one transient a sample, timing bench with forced steps. The
       budget is not met (``ci_budget`` in ``signoff/pending``).
     - ``make test`` prints the minutes of every run and their sum; the
       README records them.
   * - V5
     - cells/timing.sp was written by a generator, with no reasons beside
       its devices.
     - moderate
     - Hand-written timing cell with each delay element a subcircuit.
     - Reading of cells/timing.sp; ``timing`` bench at every corner.
   * - V6
     - The auto-zero loop's stability was shown only by its settling.
     - moderate
     - Locked row ``zcd_stability`` (phase margin at least 60 degrees).
       No block is self-biased (architecture, section 5).
     - ``zcd`` bench at every corner.

.. list-table:: Findings on the two-phase ramp, before it was built
   :header-rows: 1
   :widths: 5 32 10 27 26

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - W1
     - At 4.5 mV/ns with a 3 ns detector delay and a fine rate of a tenth,
       the fine stop of a 1.3 V target falls near 506 ns, past the window.
     - serious
     - Fine rate a quarter of the net coarse rate, both from the same bias,
       so the ratio holds at every corner.
     - Project row ``residue_last_stop`` (top level, at most 480 ns) at
       every corner; ``resamp`` figure ``fine_share``.
   * - W2
     - The decision stage's starve kicks vbp about 10 mV with an 8 ns
       memory, so det can return without a crossing, and the falling trip
       point sits about 2.6 mV below the rising one at vx (``gain`` at tt,
       schematic).
     - serious
     - Detector rebuilt with diode-loaded gain stages on a bias leg of
       their own and a cascoded decision stage on a second leg, so det's
       edges no longer move the gain stages (``zcd`` cell).
     - ``zcd`` bench case with a held coarse stop and a fine fall after
       short and long run-ups (rows ``zcd_hold``, ``zcd_fine_runup``,
       ``zcd_fine_delay_runup``) at every corner; ``gain`` at tt.
   * - W3
     - A set-only stop latch cannot make a second stop.
     - serious
     - A second set-only latch for the fine stop, armed about 1 ns (four
       loaded inverters) after the coarse stop, reset when amp_run falls.
     - ``residue`` at every corner; ``resamp`` bench with both stops.
   * - W4
     - A sink switched at its gate pulls vbn; a switch on the vout side
       injects a level-dependent charge.
     - moderate
     - The sink is always on and steered. It joins vout at the start of the
       ramp, where the ramp undoes any injection, and leaves it at the fine
       stop through a minimum switch.
     - ``residue`` bottom levels at every corner.

5. Review of revision 5
=======================

Revision 5 of the architecture was reviewed by one reviewer who had only the
specification and the revision and worked cases by hand, without
simulation. Five faults were reported.

.. list-table:: Findings on revision 5
   :header-rows: 1
   :widths: 5 32 10 27 26

   * - Id
     - Failing case
     - Outcome
     - Fix taken
     - Test or run
   * - X1
     - The plan held the step only on "the converter benches" and checked it
       on residue and convert at tt, while gain and supply_step also read
       the fine stop, whose rate is highest at ff_hot.
     - partly held, serious
     - gain and supply_step include the same forcing (``benches/core.inc``).
       The halved-step check runs on residue and convert at tt only; the
       other benches and corners are not checked.
     - ``make step-check`` (design note 5.2); the rest is listed in
       ``signoff/pending``.
   * - X2
     - A window gated by det alone closes before the sink is steered off,
       so the steering edge is taken in 0.2 to 0.4 ns steps.
     - already handled
     - The window opens on det or the coarse latch and closes on the fine
       latch, with a 0.3 ns tail through which the forcing lapses over
       about 3 ns.
     - ``make step-check``.
   * - X3
     - At 4.5 mV/ns with the detector delays scaled by the bias, the fine
       stop of the top level falls near 493 ns.
     - held, moderate
     - The coarse rate is 9.5 mV/ns at ss_cold (``resamp``), and the top
       level's fine stop was 383 ns at ss_cold (``residue``, schematic,
       exploratory run).
     - Project row ``residue_last_stop`` (at most 480 ns) at every corner.
   * - X4
     - The overshoot figures quoted for the single ramp imply a slope of 6.7
       to 8.1 mV/ns, not 12, and the fine rate is called a quarter in one
       place and at least a fifth in another.
     - held, moderate
     - The overshoot figures are quoted from the review of the first
       converter and were not rerun here. The fine rate is 0.23 to 0.26 of
       the coarse rate (``resamp`` at tt and ss_cold), which the row
       ``ramp_fine_share`` bounds at 0.2 to 0.35.
     - ``resamp`` at every corner.
   * - X5
     - The delay element goes as C R (VDD - vbn) / (VREFH - vbn), which
       spreads about 1.4 to 1 over process, supply and temperature when
       the supply is not paired with the process.
     - held, moderate, open
     - None yet. The timing rows are met at the four corners, which pair
       the process with its supply; at ss_cold and 1.89 V the strobe delay
       is 11.58 to 12.07 ns and at ff_hot and 1.71 V 7.76 to 8.08 ns
       (``timing`` decks rerun with vdd changed), outside 8 to 12 ns. A
       delay element precharged to VREFH and tripped at VCM met every timing
       row at all eight corners, but convert at ss_cold read wrong codes
       with it under convert's coarser step, and it was withdrawn (design
       note 6.10).
     - Listed in ``signoff/pending`` as a crossing that fails.

6. Review of revision 6
=======================

Revision 6 of the architecture (every detector stage auto-zeroed, the
forced time step of the converter benches) was reviewed by one reviewer who
had only the specification and the revision and worked cases by hand,
without simulation. Four faults were reported.

.. list-table:: Findings on revision 6
   :header-rows: 1
   :widths: 5 32 10 27 26

   * - Id
     - Failing case
     - Outcome
     - Fix taken
     - Test or run
   * - Y1
     - The auto-zero opens about Dn after the stage-1 top plate, while the
       bottom plates still track VIN, so the residue is that of
       VIN(t_az) and k1 that of VIN(t_top). A full-scale 1 MHz input
       slews 3.14 mV/ns, which gives 4.7 mV at Dn = 1.5 ns, out of the
       6.25 mV left in the overlap after the comparator's 15 mV and the
       amplifier's 10 mV.
     - held, moderate, open
     - None yet. Opening the auto-zero first would leave the top plate's
       injection on vx uncancelled, which is why the order was chosen. DC
       inputs, as in every bench of the specification, are not affected.
     - Listed in ``signoff/pending``; the model's sine must carry the
       skew.
   * - Y2
     - A weight on the forcing amplitude changes the step only where the
       forcing charge nears the tolerance floors, so the approach window
       may force short steps over much of a long run-up, and the plan gave
       no CPU time for the forced steps.
     - partly held, moderate
     - With chgtol = 1e-13 C the floor sets the tolerance at 1 pF and 1 V,
       so the weight lengthens the step as its cube root. The CPU time of
       every run is printed by ``make test`` and recorded in the README.
     - ``make test``; ``ci_budget`` in ``signoff/pending``.
   * - Y3
     - The kT/C noise of the stage-2 coupling capacitor (62.5 fF), C_AZ
       and C_O adds about 124 uV rms at vx, about twice the array's 72 uV,
       and lowers the SNDR by about 1 dB.
     - held, low, open
     - None in the circuit. The model must carry the detector's noise as
       an estimate from .noise.
     - Model's SNDR (not built; listed in ``signoff/pending``).
   * - Y4
     - The approach window reads the detector's internal nets in1 and
       out1, which keep their names in an extracted netlist only if they
       are labelled.
     - held, low, open
     - Both nets are to be labelled when the detector is drawn.
     - ``zcd_layout`` in ``signoff/pending``.

7. Review of revision 7
=======================

Revision 7 of the architecture (the timing delay element precharged to
VREFH and tripped at VCM, the drawn stage-1 array) was reviewed by one
reviewer who had only the specification and the revision and worked cases
by hand, without simulation. One fault and three conditional ones were
reported. The timing change was withdrawn after the review, because
convert failed at ss_cold with it (design note 6.10), so Z1 to Z3 now stand
against a circuit that is not in the design and are kept as the record.

.. list-table:: Findings on revision 7
   :header-rows: 1
   :widths: 5 32 10 27 26

   * - Id
     - Failing case
     - Outcome
     - Fix taken
     - Test or run
   * - Z1
     - Against revision 6 the delay changes by 0.8 V / (VDD - vbn), and vbn
       is higher at ss_cold than at ff_hot, so by hand estimates of vbn
       (0.667 and 0.422 V) the strobe delay would spread 1.8 to 1 over the
       corners, outside 8 to 12 ns.
     - not confirmed
     - None. The simulated strobe delay runs from 8.58 ns (ff_hot_lv) to
       11.40 ns (ss_cold) over the four sign-off corners and the four
       crossings, 1.33 to 1.
     - ``timing`` rows timing_strobe_early and timing_strobe_late at every
       corner; ``signoff sim runs/crossings.toml timing`` at the crossings
       (schematic).
   * - Z2
     - If the 2 pF on vbp went to VSS, a 50 mV VDD step late in track would
       leave the PMOS sources of the detector 0.3 to 1.9 mV off when its
       trip is used.
     - not a fault as built
     - vbp's capacitor goes to VDD and vbn's to VSS (``cells/timing.sp``).
     - ``supply_step`` at every corner.
   * - Z3
     - The charge that a delay element draws from VREFH on recharging
       (about 50 fC) could land on VREFH while a stage-2 strobe fires, and
       keeping the error under a quarter LSB would need more than 29 pF on
       the pin at that instant.
     - held, undecided
     - None yet. Codes are within 0.5 LSB after the common offset at tt
       (``convert``), but no bench isolates the kick.
     - ``convert`` at every corner; a VREFH kick measure is not built.
   * - Z4
     - The drawn array's ratio was read as 1056.5 / 131.8 = 8.0159; C1
       carries about 0.1 fF a unit more from its top plate to its own
       bottom plate and wiring than C2, a gain 0.17 % high that costs
       about 0.85 mV of line error after a constant is removed.
     - confirmed in part
     - The ratio is 1056.5 / 131.84 = 8.0136 (section 7 now gives C2 to
       two decimals). The gain error stands and is inside the row.
     - ``signoff run signoff/caparray.toml`` (array_ratio, extracted);
       ``residue`` at tt on the drawn array: linearity 0.83 mV.
