===================
beazc design notes
===================

Each note records a design failure met while building beazc, its cause and
the fix taken. Notes are grouped by block.

1. Converter and logic
======================

1.1 Dummy plate moved while stage 2 sampled
-------------------------------------------

The first logic raised ``s1_half`` at h0. The stage-1 DAC enable falls only
when the input gates are ordered to close, so for a moment the dummy plate
went from VSS to VCM. vx rose by about 27 mV and vout by about 9 mV just as
the stage-2 top plate opened (``convert`` at tt, schematic). ``s1_half`` now
rises with the B1 trial at h4, when the DAC is enabled again, and stays low
through tracking.

1.2 A falling edge first after reset
------------------------------------

The two register banks of the logic leave reset independently. When the
falling edge came first, it played half-cycle h19 (ramp running, input gates
open) before frame 0. The falling bank now keeps the reset word until the
rising bank has started frame 0 (``tests/logic_frame_tb.sv``).

1.3 Converter runs far over budget
----------------------------------

The first ``convert`` deck asked for ``tran 0.1n``, which also sets the largest
time step to 0.1 ns, and the run did not finish in 15 minutes. With a 1 ns
step, a charge floor of 0.1 fC in the truncation check (``chgtol=1e-13``
with ``reltol=1e-3``) and the KLU solver,
the same deck ran in about 5 minutes at tt. Half of the remaining time points
come from the switching phases h0 to h9.

2. Stage 1 and references
=========================

2.1 lvt PMOS weak at ss_cold
----------------------------

With 1 V on the gate and its body at VDD, the lvt PMOS of the input gate
measured about 17 kohm um at ss_cold, and an NMOS-only gate stalled near
0.8 V. The PMOS of each input gate is 12 times the NMOS width, and the VREF
switch of the MSB group is a 16 um lvt PMOS (``sar1_dac`` bench, schematic).

2.2 Filter time constants too long
----------------------------------

The first vcm_s and vrefl_s filters gave 12.2 and 11.4 ns at tt, because the
50 ohm pin and the 2.7 pF sampling load add to the RC. Shorter res_high_po
strips give 10.1 and 10.6 ns (``refs`` bench, schematic).

3. Comparator
=============

3.1 Kickback through unequal node impedances
--------------------------------------------

The first comparator had a 12 um2 PMOS pair whose wells sat on the tail
node, so the strobe kicked both inputs by 150 to 190 mV. vx reaches that
kick through the DAC switches of its bottom plates, while vr1's capacitors
go straight to VSS, so the two kicks differed by about 30 mV for the first
100 ps. In ``convert`` at tt (schematic) the fourth stage-1 decision flipped with 24 mV
at the input. The bench of the first cut drove the array through plain
resistors and did not show it.

The strobes also left a net charge on vx that depended on the decisions.
With k1 forced to 7, vx drifted 6 to 12 mV during the stage-1 SAR, which
gave a residue gain of 8.34 in the ``residue`` bench at tt (schematic). The comparator
now has a continuously biased preamplifier (lvt PMOS pair, lvt diode loads,
10 uA) in front of an NMOS-input StrongARM, and its bench drives vx through
the real ``sar1_dac`` and ``refs``. The in-circuit kick is 0.19 to 0.29 mV
over the corners and the offset is -11.3 to +10.6 mV at 3 sigma over 30
samples (``comparator`` bench, schematic).

3.2 Regular input pair out of headroom at ss_cold
-------------------------------------------------

A regular PMOS pair in the preamplifier put its tail at 1.58 V at ss_cold,
which left the tail source in triode, and regular NMOS diode loads put the
pair in triode at ff_hot. The pair and the loads are lvt devices, with the
pair's wells on VDD.

3.3 Latch state as a memory
---------------------------

With a NAND latch straight on the StrongARM outputs, a 1 mV input decided
opposite ways at tt and ff_hot, most likely because the latch's input
capacitance depends on the stored state. Inverters now buffer the StrongARM
outputs into a NOR latch.

4. Residue amplifier
====================

4.1 Stage-2 tracking switch
---------------------------

A wide lvt transmission gate was tried first for the stage-2 tracking path.
Its on-resistance rose 3 times at tt and 7 times at ss_cold in mid-range,
where both devices are weak. A bootstrapped lvt NMOS holds the spread to 14
to 23 % (``sar2_dac`` bench, schematic).

4.2 lvt PMOS below 0.35 um
--------------------------

The kit's pfet_01v8_lvt has no model bin below l = 0.35 um, so a 0.15 um
device stopped the simulation. Every lvt PMOS is drawn at 0.35 um or longer.

4.3 Detector input stage without gain
-------------------------------------

A plain inverter starved at both rails has its transconductance degenerated
by the starving devices, so its pole sat at several ns. The detector uses
NMOS-input stages with a PMOS bias source and a res_high_po load to a
replica node instead.

4.4 Detector too slow
---------------------

At 10 and 5 uA for its two gain stages the detector's time constant was 0.8
to 1.0 ns. The rising edge of the second stage, pulled up by its starved
source, was the slowest in the chain. Both stages now run at 20 and 15 uA
with proportionally smaller loads, which gives 0.45 ns at tt and 0.59 ns at
ss_hot (``zcd`` bench, schematic). The delay after a short run-up is still up to
0.9 ns shorter than the settled delay, and at ff_hot the detector fires
3 ns before the crossing on a 4.5 mV/ns ramp. A differential detector was
tried and was slower, because its lvt PMOS pairs at 5 uA a side gave a gain
of only 1.4 to 2.4 a stage.

4.5 Residue line error
----------------------

With the new comparator the residue line error at tt is 7.8 mV against
4 mV, and the errors of neighbouring levels differ by up to 13 mV without
a trend (``residue`` bench, schematic). This points at a delay of the
detector that varies from frame to frame by about 0.7 ns. The review of
the first converter traced it to the 1 ns time step and to a detector delay that grew with the run-up; notes 4.8 and 5.1
record the fixes.

4.6 Ramp bias from a mirror of its own
--------------------------------------

Mirroring the ramp source from vbp left it short of saturation at 1.35 V
and 1.71 V. It mirrors its own w = 40, l = 4 diode instead, which takes 5 uA
from vbn, so the source stays saturated up to 1.35 V at ss_cold.

4.7 Kit delay gates at ss -40 C
-------------------------------

The fine latch was first armed through two sky130_fd_sc_hd__dlygate4sd3_1
gates. At ss_cold every converter bench stopped in the model's parameter
check, which rejects the bin of that gate's hvt PMOS. Four kit inverters
loaded with NMOS gate capacitance arm the latch instead, about 1 ns after
the coarse stop.

4.8 Falling trip point moved with the level
-------------------------------------------

With the two-phase ramp on the first detector the residue gain was 8.07 at
tt and the error curve kept its compressive shape (linearity 4.7 mV,
overshoot spread 9.9 mV, ``residue`` and ``gain`` at tt, schematic). After
the coarse stop vx had to fall about 2.6 mV below the level at which det
rose before det fell, and 0.7 mV further at the lowest level than at the
highest. The decision stage kicked the shared bias when det rose, and the
kick decayed over about 8 ns, a time comparable to the fine phase. The
detector was rebuilt with diode-loaded gain stages on a bias leg of their
own and a cascoded decision stage on a second leg. The gain is now 8.002 on
the nominal sample (``gain`` at tt) and the linearity 2.7 mV at tt and 1.7
mV at ss_cold (``residue``, schematic).

4.9 Comparator 2 latch flipped within a strobe
----------------------------------------------

With the new timing cell, ``convert`` at tt with a plain 1 ns step read 2.5
LSB. Comparator 2's latch flipped in the middle of a strobe at three
strobes, and a 0.25 ns step removed every flip (0.5 LSB). The same raised
charge floor as in note 5.1 is the cause. The comparator latches are now
mirrored onto bench capacitors as well, and ``convert`` forces a small step
after each strobe edge, but the step check of note 5.2 still changes two
codes.

4.10 Detector trip spread over mismatch
--------------------------------------

With stage 2 of the detector coupled directly to stage 1, only stage 1 was
auto-zeroed. Its minimum-size devices mismatch by tens of mV, so the trip
spread about 11 mV at vx over mismatch at tt, and one sample in six left
stage 2 railed at the end of the auto-zero (``zcd``, 8 samples, schematic).
In ``gain`` the held vout of one level spread from 0.13 to 0.53 V over the
30 samples. Stage 2 now has a coupling capacitor and an auto-zero loop of
its own, and the decision stage stores stage 2's output level on C_O at
the end of the auto-zero as its trip. Over the same 8 samples the rising
trip spreads by 0.25 mV.

4.11 Lowest levels at ff_hot
----------------------------

With every detector stage auto-zeroed and the finer time step, the residue
met its rows at tt, ss_cold and ss_hot, but at ff_hot the three lowest
levels (vout 0.30 to 0.33 V) ended 8 to 18 mV above the line of the others
(linearity 10.34 mV, overshoot spread 20.2 mV, ``residue`` at ff_hot,
schematic). A fine stop made as soon as the fine latch is armed was
suspected first. A cut-down deck ruled it out. It is the generated
``residue`` deck at ff_hot with the forcing windows of ``benches/core.inc``,
run over the frames of the 0.30, 0.31 and 0.33 V levels, the 1.30 and
1.20 V levels and one at 0.50 V. It gives the held vout of the first five
frames of the full run to within 5 uV (the 0.50 V level follows another
frame there and differs by 0.3 to 0.5 mV). At every level det fell 7.2 to
8.4 ns after the coarse stop, long after the latch was armed (0.6 ns), and
5 ns after the fine stop the errors of the six levels lay within 2.6 mV of
one another.

The error built up after the fine stop. Over the 250 ns before stage 2
samples vout, the three lowest levels rose by 14.7, 13.2 and 5.8 mV, and the
others moved by -1.7 to -4.0 mV. The current came from the bootstrap of the
stage-2 tracking switches in ``sar2_dac``, which stays on vout while stage 2
tracks. With a 100 fF boost capacitor the gate drive was about 1.4 V, so the
top plate boost stood below VDD whenever vout was under about 0.5 V. The
charge PMOS xmch (gate on boot, l = 0.15) then conducted 15 to 55 nA from
VDD, and the current reached vout through the boost capacitor and xmin. At
the top levels boost stood 0.8 V above VDD and the same device leaked about
10 nA the other way. The rows held at the other corners, where the PMOS
threshold is higher or the temperature lower.

The changes tried are listed below, each on the cut-down deck at ff_hot. The
error spread is the peak-to-peak error of its six levels against the gain-8
line, and the overshoot spread is taken over the same six levels. A drift is
the change of vout from 5 ns after the fine stop to the end of the frame.

.. list-table:: Changes to the stage-2 bootstrap, cut-down deck at ff_hot
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Change
     - Drift at 0.30 V (mV)
     - Largest other drift (mV)
     - Error spread (mV)
     - Overshoot spread (mV)
   * - none
     - +14.7
     - -4.0
     - 20.67
     - 20.23
   * - boost capacitor 0.3 pF
     - -1.0
     - -7.4
     - 7.06
     - 6.75
   * - xmch at l = 0.5
     - +1.5
     - +1.6
     - 3.39
     - 3.22
   * - both
     - +0.08
     - -1.05
     - 2.14
     - 1.98
   * - both, and gdis held at VDD
     - +0.08
     - -0.09
     - 1.77
     - 1.33

The larger capacitor alone kept boost above VDD at the low levels but raised
it to 1.0 V above VDD at the top ones, where the off current of xmch (about
17 nA at ff_hot) pulled vout down by 7 mV. The longer xmch alone leaks a few
pA either way, but without the current that the short device had fed in,
the drive fell to 1.23 to 1.41 V and boost of the lowest levels stood 0.28 V
below VDD, so 2 nA still flowed. With both changes the 0.33 and 0.50 V
levels still fell by 1 mV. The node gdis between the discharge cascode xmgc
and xmgl floats while trk is high, and it started each frame anywhere from
1.3 to 3.6 V. Where it sat below VDD, xmgc drew current from boot. Its level
is decided at trk's rise, where no window forces the step, so part of the
spread may be numerical. A minimum PMOS (xmgp) now holds gdis at VDD while
trk is high, so the level no longer depends on that step.

The kept design has a 0.3 pF boost capacitor (gate drive 1.5 to 1.7 V), xmch
at l = 0.5 and xmgp. The residue rows with it are listed below (``signoff
sim signoff/beazc.toml residue --corner C``, schematic), with the linearity
and overshoot spread before the change in parentheses.

.. list-table:: Residue rows with the new bootstrap
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Linearity (mV)
     - Overshoot spread (mV)
     - Offset at input (mV)
     - Last stop (ns)
   * - tt
     - 0.334 (0.72)
     - 0.70 (1.45)
     - -1.29
     - 338.8
   * - ss_cold
     - 0.135 (0.23)
     - 0.26 (0.59)
     - -1.07
     - 386.0
   * - ss_hot
     - 0.349 (0.90)
     - 0.97 (1.84)
     - -1.10
     - 374.0
   * - ff_hot
     - 0.886 (10.34)
     - 1.53 (20.2)
     - -1.77
     - 306.7

The larger drive lowers the tracking resistance. Over the four corners the
``sar2_dac`` bench now gives 193 to 312 ohm and a spread of 7.8 to 13.8 %,
against 258 to 407 ohm and 14.2 to 23.2 % for the old bootstrap (the same
deck run on the old cell), and its settling and sampling rows move by less
than 0.01 LSB.

Halving every forcing period once in the cut-down deck at ff_hot moved the
six levels by -0.40 to +0.93 mV, the 1.20 V level the most. With the halved
step the six levels give an error spread of 1.32 mV and an overshoot spread
of 1.27 mV, so the ff_hot figures carry a numerical error of up to about
0.9 mV a level, more than the 0.44 mV of the step check at tt (note 5.2).

The other benches that carry the stage-2 array were run again on the new
bootstrap only in part. ``convert`` at ff_hot reads every code on its ideal
after the common offset (vout_sample_shift 0.74 mV), ``supply_step`` at
ff_hot gives 0.56 mV, and ``gain`` at tt on three mismatch samples gives
8.003, 7.993 and 8.011. ``convert`` at tt gives 0.5 LSB, 0.211 mW and a
sample shift of 0.43 mV. The 30-sample gain run and the other corners of
``convert`` and ``supply_step`` were not made.

4.12 Lowest levels held at the preset at ff_hot
-----------------------------------------------

With the converter benches' new forcing windows, largest step and frame 0
measured (note 5.7), residue at ff_hot left two of the three lowest levels
at the 0.25 V preset: frames 0 and 4 (vout 0.2486 and 0.2485 V) in the
clean-clone run on the drawn array, and frames 0 and 2 (0.2488 and 0.2487
V) in ``signoff sim signoff/beazc.toml residue --corner ff_hot --schematic``
on the schematic array, so the residue rows have no value at ff_hot. The
same circuit on the previous bench read every level (linearity 0.89 mV,
note 4.11), and the levels that fail move with the netlist, which points at
the bench's step at the start of the ramp rather than at the circuit. The
cause was not found in the time left, and the rows are listed.

5. Simulation
=============

5.1 Latches flipped inside one time step
----------------------------------------

In the first two-phase runs the fine phase of a low level stalled: vout
stopped 2.3 mV below the coarse stop with det still high (``gain`` at tt,
schematic). Both stop latches had been set within one 0.37 ns step while det
had risen only from 0.05 to 0.18 V. With the default chgtol, or with forced
breakpoints every 0.1 ns around the stop, the same run kept both latches
reset until det crossed the gate threshold. The raised charge floor of the
truncation check (chgtol = 1e-13) lets a node of a few fF jump within a
step. A forcing window opened by det's rise came too late once the detector
had a fast output edge. The benches now copy det, both stop latches and the
two comparator latches through B sources onto 1 pF bench capacitors, so
that a jump of these nodes is a large charge step for the truncation check
(``benches/core.inc``). Note 5.3 shows that this does not reject the step
in which a jump begins. On ``gain`` at tt this run and one with the
default chgtol agree within 0.22 mV at both levels (0.3877 and 1.1879 V
against 0.3875 and 1.1877 V), with 2545 against 2931 time points.

5.2 Step check
--------------

.. step-check begin

Written by ``make step-check`` (scripts/step_check.tcl) on 2026-12-21 from ``residue`` and ``convert`` at tt, both runs on the same netlists (the drawn array extracted, every other cell its schematic), with the forcing periods of residue approach_period 1.236 ns, step_period 0.191 ns, sample_period 0.191 ns and of convert approach_period 1.236 ns, step_period 1.236 ns, sample_period 0.618 ns, strobe_period 1.236 ns and with each of them halved. The limit of 0.3 mV holds the residue levels, and no convert code may change.

======== ===== ============ ============ ============
Bench    Frame vout (V)     halved (V)   change (mV)
======== ===== ============ ============ ============
residue  0     0.291337     0.291103     -0.234
residue  1     1.292640     1.292640     +0.000
residue  2     0.301376     0.301233     -0.143
residue  3     1.192020     1.192450     +0.430
residue  4     0.321204     0.321227     +0.023
residue  5     1.092350     1.092290     -0.060
residue  6     0.491469     0.491142     -0.327
residue  7     0.991985     0.992153     +0.168
residue  8     0.591696     0.591378     -0.318
residue  9     0.892304     0.892025     -0.279
residue  10    0.792032     0.791917     -0.115
convert  0     0.761675     0.761621     -0.054
convert  1     0.983595     0.982904     -0.691
convert  2     0.312923     0.312824     -0.099
convert  3     0.551463     0.552335     +0.872
convert  4     1.029900     1.030180     +0.280
convert  5     0.998434     0.998783     +0.349
======== ===== ============ ============ ============

Largest change of a residue level 0.430 mV against 0.3 mV, codes changed in no frame, so the step is not held small enough.

.. step-check end

The check is not met for the residue levels: three of eleven move by 0.318
to 0.430 mV against 0.3 mV, both runs on the drawn array, while no convert
code changes. convert's vout moves by up to 0.87 mV, because convert runs
with its own coarser step (note 5.7), which is held to its codes only. The
residue figures therefore carry a numerical error of about 0.4 mV at tt.
Note 5.7 gives the sampling-period ladder, whose top level wanders by about
0.2 mV however fine the step. Earlier attempts are in notes 5.3 and 5.4.

5.3 A forcing sine aliased with the step
----------------------------------------

Five of the 30 mismatch samples of ``gain`` read 7.81 to 8.17 while the
others read 7.97 to 8.02. In sample 20 one 1 ns step carried det from 0 to
0.86 V, set the coarse stop latch and let the fine latch set as well, so
the fine phase never ran and the level kept the coarse overshoot. Two
faults of the bench met there. The truncation check accepts the step in
which a latch jumps, because its tolerance grows with that step's own
current, so the mirror capacitors of note 5.1 shorten only the steps after
it. And the forcing sine of 1 ns period was sampled exactly once a period by
the 1 ns steps, so it looked constant and forced nothing. The forcing
periods are now off whole fractions of 1 ns, and an approach window, weighted
by stage 1's input less its output, shortens the step a few ns before det
rises. Sample 20 then reads 8.006.

5.4 A held vout drifted at the default tolerance
------------------------------------------------

With the new windows, halving every forcing period still moved the two
levels of ``gain`` (sample 1 at tt) by 1.0 and 0.5 mV. At reltol 1e-3 vout
rose by 0.4 mV over the 150 ns after the fine stop, with every switch on it
open, and the preset level differed by 1.4 mV from a run at 1e-4. At
reltol 1e-4 the two halvings agreed within 0.1 mV and vout stayed flat, at
twice the CPU time. At 3e-4 halving moved the levels by 0.12 and 0.18 mV
and cost 1.6 times as much as 1e-3, so the converter benches run at 3e-4.

5.5 Runs outside the sign-off command
-------------------------------------

Decks run by hand gave other mismatch samples than the same decks under
``signoff sim``: the command runs ngspice with ``ngbehavior=hsa`` and
``ng_nomodcheck`` from its own ``.spiceinit``, which changes how the kit's
model cards are read. Hand-run decks must use the same settings.

5.6 Step of the timing bench
----------------------------

The timing bench ran with a fixed 20 ps largest step over 560 ns, about 5
CPU-minutes a corner. With a plain 0.5 ns largest step the strobe delays
moved by 0.3 ns. A 1 ns step during the delay ramps moved strobe edges by
up to 50 ps, and a window around the h4 chain that closed too early at
ss_cold left a comparator decision unresolved. The bench now forces about
20 ps around the ordering edges, 40 ps around each strobe and decision and
0.4 ns through the delay ramps, about 1 CPU-minute a corner, and halving
every forced step moves each event by at most 25 ps. Two slips were met on
the way: a B source pastes a brace expression in as text, so
``time/{period*dts}`` became ``time/period*dts`` and the first halving runs
doubled the period instead, and a period that divides the tran step forces
nothing (note 5.3). Every period is now bracketed and off the grid.

5.7 Cost of the converter benches
---------------------------------

The clean-clone run of commit 17d37f5 summed 666 minutes of simulation.
Of about 2200 time points in one residue frame at tt, about 400 fell in the
sampling window and 1100 in the ramp, where the fine window held a 16 ps
step through the whole 14 ns of the fine ramp (a two-frame copy of the
residue deck, time points counted from its output). In convert a frame
took about 6500 points, 2000 of them in the fine window. supply_step was
slower per frame than residue: with the supply 50 mV above the nominal
VDD, det and fstop sat above the VDD that the gates divide by, so every
window was left a few per cent open, which held a 25 ps step through the
rest of each stepped frame (24825 points in five frames).

The fine window is now two short ones, from det's rise to about 2.5 ns
after the coarse stop and from the start of det's fall to the fine stop,
and the approach window, whose weight is already near one at either
crossing, runs on to the fine stop. On the two-frame deck this gave the
same vout to 0.01 mV with 14 % fewer points, and a largest step of 3.3 ns
took 16 % more off with vout within 0.03 mV. Every gate now closes a
margin short of its logic level. Frame 0 of each bench is measured: at the
same input as frame 1 it gave the same vout within 0.05 mV. convert takes
its own tolerance and periods (reltol 1e-3, periods of 1.236, 1.236, 0.618
and 1.236 ns): its six codes at tt were those of the run with the
amplifier benches' settings, vout moved by 0.73 mV at most, and halving the
four periods changed no code and moved vout by 0.76 mV at most.

At tt on a loaded machine residue went from 9.7 to 7.0 minutes, convert
from 25.6 to 9.5, supply_step from 9.3 to 3.3, and a gain sample takes
about 1.7 minutes. The amplifier benches stay at reltol 3e-4 and a 0.191 ns
sampling period. On the two-frame deck, sampling periods of 0.382, 0.191,
0.0955 and 0.0477 ns gave the top level 1.28929, 1.28969, 1.28943 and
1.28957 V and the lowest 0.28953, 0.29020, 0.29020 and 0.29018 V: the
lowest level has settled at 0.191 ns, while the top level wanders by about
0.2 mV, and reltol 1e-4 moved both by 0.4 to 0.6 mV with a halving at that
tolerance still moving them by 0.14 to 0.18 mV. This wander bounds what the
step check can show.

5.8 A deck parameter that --at cannot set
-----------------------------------------

``signoff sim ... --at dts=0.5`` writes ``.param dts=0.5`` ahead of the
deck, and the deck's own ``.param dts = 1`` comes later and wins, so such a
run silently keeps the full step. The zcd and timing benches are halved
with a copy of the deck that sets dts = 0.5 just before the control
section, as ``make step-check`` does for the converter benches. The zcd
bench was rebuilt on forced windows at reltol 1e-5 (1.4 to 1.7
CPU-minutes a corner against about 12). Its old fine_runup_mv and
fine_delay_runup_mv (0.12 to 0.20 mV) were numerical error: halving the old
bench at ss_cold moved them from 0.20 to 0.12 mV, and the new bench gives
0.02 to 0.05 mV, with its own halving moving them by 0.003 mV.

5.9 A bench left without its forcing periods
--------------------------------------------

When the tolerances and forcing periods moved out of ``core.inc`` into
``amp.inc`` and ``frame.inc``, ``power_up.sp``, which includes ``core.inc``
alone, stopped at once on undefined periods at tt and ss_cold (``make
crossings``). It now sets convert's tolerance and periods itself, as it
also reads codes.

6. Timing
=========

6.1 Strobe delay followed the supply
------------------------------------

The first delay core precharged its ramp node to VDD and tripped near vbn,
so a delay went as C R (VDD - vbn) / (VREFH - vbn). The sign-off corners
pair the slow process with the low supply, which hid the supply term. At the
crossings the strobe delay ran from 7.60 ns (ff_hot_lv) to 12.09 ns
(ss_cold_hv), and the first stage-1 strobe ended 1.68 ns (ss_cold_hv) and
2.73 ns (ff_hot_rchigh) before h5. In the same run the fourth stage-1
decision was not found at ff_hot_lv, so its rows were not measured there.
The core now precharges to VREFH and trips where the ramp crosses VCM, so
T = C (VREFH - VCM) / I with both levels taken from references.

6.2 yb glitch with the precharge below VDD
------------------------------------------

With the ramp node precharged to 1.3 V, the detector NMOS could no longer
hold d down when the load switch closed. The charge stored at VDD between
the load and its switch lifted d to about 0.9 V and yb fell for 0.2 ns at
the start of every delay (core alone with the resamp bias, tt). A load
switch of w = 0.42 and l = 1 passes that charge slowly enough, and an NMOS
on ab holds d low while the core rests.

6.3 A trip near vbn left the resistor uncompensated
---------------------------------------------------

Precharging to VREFH and tripping near vbn gives T = R C. The res_high_po
corner moves R by 12.5 % each way and its temperature coefficient by another
8 % over -40 to 105 C, and nothing in the core offsets it. The same core
gave 6.4 ns at ss_cold_rclow and 9.8 ns at ff_hot_rchigh, 1.5 to 1, more
than the 8 to 12 ns window allows. A trip at the fixed level VCM makes T go
as 1 / I, whose spread vbn partly offsets. The core alone then spreads 1.29
to 1 (ss_cold against ff_hot_lv).

6.4 Pair output too low for the inverter
----------------------------------------

The first VCM comparator took its output at the drain of the ramp-side PMOS
against an NMOS mirror. That node cannot rise above the tail, about 0.4 V
over the ramp node, and at ff hot with 1.89 V it barely crossed the
inverter threshold. The comparator took 2.3 to 2.7 ns, and one pair size
did not trip at all. The VCM side is now mirrored onto d against half the
tail current, so d swings from rail to rail and rises where the pair
balances. Once d rises it cuts the tail, which latches the result and leaves
no current after the trip. The comparator takes 0.8 to 1.2 ns.

6.5 Shared precharge filter shortened the first stage-1 strobe
--------------------------------------------------------------

The first full cell precharged every core from one 2 kohm, 2 pF copy of
VREFH. The copy recovers in about 4 ns, and the resets at h4 draw on it
just before the first stage-1 strobe starts. That strobe came 0.3 to 0.5 ns
before the others, and the strobe delay spread from 8.02 to 11.36 ns. The
cores now precharge from VREFH directly, through their minimum-size
switches, and the first strobe falls in line with the others (11.09 ns
against 10.97 to 11.41 ns at ss_cold). Each precharge draws up to about
90 fC (the ramp capacitance over 1.3 V) from the VREFH pin.

6.6 Short bias mirrors made the comparator follow VDD
-----------------------------------------------------

To cut the kick of the comparator's tail and load on vbp, they were made
short at the same W/L (w = 1, l = 0.5 and w = 0.5, l = 0.5). The kick on vbp
halved, but their current followed VDD through the drain voltage, and the
strobe delay at ss_cold moved 0.5 ns between 1.71 and 1.89 V. The strobe
delay fell to 7.51 ns, the strobe width to 2.42 ns and an ordering gap to
0.95 ns at ff_hot. An intermediate w = 2, l = 1 still moved the strobe
delay by 0.3 to 0.4 ns with the supply. Both stay at the size of the vbp
diode (l = 2), and about 2 pF on each bias line in the timing cell cut the
kicks instead, from 17 to 22 mV to 4 to 5 mV on vbn and from 22 to 31 mV to
9 to 13 mV on vbp.

6.7 First stage-1 strobe ended late at ss_cold
----------------------------------------------

With the supply term gone, ss_cold holds the longest delays, and the first
stage-1 strobe, which starts after the two Dn of h4, ended 2.3 to 2.6 ns
before h5. A switch that stopped the ramp at the trip was removed. Its
edge kicked vbn as the width delays started, and the first stage-1 strobe
came out 0.2 to 0.3 ns wider than the others at ss_cold. The auto-zero and
input-gate delays of h4 now use the smallest gate (0.42 x 0.15), which
keeps the h4 gaps above 1.15 ns, and the strobe width is sized to about
3.1 ns at ff_hot_lv. The end margin is then 3.27 ns at ss_cold.

6.8 Strobe edges outside the forced-step windows
------------------------------------------------

The bench forced a 40 ps step only around the strobe edges of the first
core. The new delays put the edges outside those windows at ss_cold and
ff_hot, where the step was 0.4 ns. Halving every forced step then moved the
earliest strobe at ff_hot by 0.26 ns and the narrowest strobe by 0.20 ns.
The strobes windows now run from 8 to 16.5 ns after each request, which
holds every strobe edge and decision the rows allow. The longer Dr and Dn
also put the ordering edges of h0, h8 and h9 up to 1.2 ns past their
windows at the ss corners. Halving the step then moved the h0 edges by up
to 86 ps at ss_cold_hv, and the h4 chain after them by up to 107 ps. Those
windows now end at 28.5, 226.5 and 251.5 ns. The halving runs of this note
were made with ``--at dts=0.5``, which does not reach the deck (note 5.8),
so they are not halvings. With a copy of the deck that sets dts = 0.5 just
before its control section, every timing figure moved by at most 4.1 ps
at tt and 8.1 ps at ss_cold, both at 1.89 V (``signoff sim`` of
``benches/timing.sp`` and of the copy, ``--corner tt,ss_cold --at
vdd=1.89``, schematic).

6.9 Runs
--------

Table 6.1 lists the runs of the timing bench made while the core was
rebuilt. Each ran at all eight corners with ``signoff sim runs/crossings.toml
timing --corner tt,ss_cold,ss_hot,ff_hot,ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh
--samples 0 -j 2`` on the schematic. The worst corner of each figure is
given in parentheses. The runs before the wider strobes windows carry up to
0.26 ns of step error at ff_hot (note 6.8).

.. list-table:: Table 6.1: timing runs while rebuilding the delay core
   :header-rows: 1
   :widths: 28 12 12 10 10 10 18

   * - Change
     - Strobe delay min (ns)
     - Strobe delay max (ns)
     - Width min (ns)
     - End margin (ns)
     - Order gap (ns)
     - Result
   * - Cell before the change (VDD precharge)
     - 7.60 (ff_hot_lv)
     - 12.09 (ss_cold_hv)
     - 3.18
     - 1.68
     - 1.12
     - four rows missed, capture not measured at ff_hot_lv
   * - VREFH through 2 kohm and 2 pF, VCM comparator, ramp stopped at the
       trip
     - 8.02 (ff_hot_lv)
     - 11.36 (ss_cold)
     - 3.43
     - 2.22
     - 1.05
     - end margin missed at three ss corners (note 6.5)
   * - Precharge from VREFH directly, smaller h4 Dn and width
     - 8.32 (ff_hot_lv)
     - 11.41 (ss_cold)
     - 3.27
     - 2.56
     - 1.05
     - end margin missed at ss_cold
   * - Short tail and load
     - 7.51 (ff_hot)
     - 11.13 (ss_cold)
     - 2.42
     - 3.94
     - 0.95
     - three rows missed (note 6.6)
   * - Long tail and load again, no ramp stop
     - 8.61 (ff_hot_lv)
     - 11.77 (ss_cold)
     - 3.09
     - 2.30
     - 1.01
     - end margin missed at ss_cold, ss_hot, ss_cold_hv
   * - Tail w = 2, l = 1, smaller delays
     - 7.77 (ff_hot)
     - 11.07 (ss_cold)
     - 2.95
     - 3.84
     - 1.19
     - strobe delay and width missed at ff_hot
   * - Bias decoupling, l = 2 again
     - 8.34 (ff_hot_lv)
     - 11.42 (ss_cold)
     - 3.18
     - 2.62
     - 1.26
     - end margin missed at ss_cold; ff_hot figures off by the step (note
       6.8)
   * - Wider strobes windows, h4 Dn 0.42 x 0.15, width 1.37
     - 8.58 (ff_hot_lv)
     - 11.40 (ss_cold)
     - 3.02
     - 3.42
     - 1.15
     - every row met, width 0.02 ns over its limit
   * - Width 1.41 (the cell as committed)
     - 8.58 (ff_hot_lv)
     - 11.40 (ss_cold)
     - 3.14
     - 3.27
     - 1.15
     - every row met

On the committed cell, ``signoff sim signoff/beazc.toml convert --corner
tt`` read codes 506, 982, 1, 544, 285 and 729 for the six inputs, within
0.5 LSB of the ideal after a common offset of -1.5 LSB, and the converter
drew 0.211 mW (schematic).

6.10 Withdrawn: convert at ss_cold
----------------------------------

With the delay element of notes 6.1 to 6.9 in the core, convert at ss_cold
read 479, 992, 1, 543, 288 and 736 against 508, 984, 3, 545, 286 and 730,
18.5 LSB after a common offset of -10.5 LSB, although every vout it held
lay within 1.6 mV of the tt run's (``signoff sim signoff/beazc.toml convert
--corner ss_cold``, schematic cells with the drawn array, convert's own
tolerance and periods of note 5.7). Without that change the same run read
within 0.5 LSB. With the change and the amplifier benches' tolerance and
periods (reltol 3e-4, 0.191 ns) it also read within 0.5 LSB, in 23 minutes
against 11. The wrong codes were therefore numerical: convert's coarser
step, which changed no code at tt when halved, did not resolve stage 2's
decisions with that delay element at ss_cold. The change was withdrawn and
the previous delay element restored, so the timing cell still misses its
strobe window at two crossings, and convert's step is checked at tt only.

7. Layout
=========

7.1 Units placed off their centres
----------------------------------

The first array extracted with every top plate on its own net, then with
every plate shorted to vx. Magic's getcell puts a cell's lower left corner
at the box, not its origin, so each unit sat 3.65 um right and 2.92 um up
from where the straps were drawn; and the script loaded the array left by
the previous run, so the second run drew a second array over the first.
The script now places each unit by its corner and deletes its own earlier
output before drawing.

7.2 Metal3 near the cap layer
-----------------------------

With the bottom plates wired by metal3 stubs and buses, Magic found 88
places where metal3 of another shape came within 1.34 um of a unit's cap
layer (capm.11), which KLayout's deck does not check. Each bottom plate is
now taken down to metal2 by a via under the unit's own metal4 tab, 1.36 um
from the cap layer, and the buses lie 1.38 um below the last row.
