===============
beazc crossings
===============

Written by ``make crossings`` (scripts/crossings_doc.tcl) on 2026-12-21 from
the runs listed in each section. The configuration is ``runs/crossings.toml``,
outside ``signoff/``, so CI never runs it. Every figure in this document comes
from the schematic netlists: no block is drawn or extracted yet.

1. Purpose
==========

Before the corners count as closed, each block's bench is run once at the
crossings that the specification's ranges allow (VDD 1.71 to 1.89 V, -40 to
105 C). The sign-off corners pair the slow process with the low supply and
high resistors and capacitors, and the fast process with the high supply and
low ones; the crossings take the other pairings. A power-up run and a
converter run on three mismatch seeds complete the set.

2. Crossings
============

The four crossings are defined as ``[[corner]]`` entries of
``runs/crossings.toml`` and are listed in Table 2.1. References are 1.0, 0.5,
0.3 and 1.3 V at each, as at the sign-off corners.

.. list-table:: Table 2.1: crossings
   :header-rows: 1
   :widths: 14 8 8 8 10 52

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Res, cap
     - Why
   * - ss_cold_hv
     - ss
     - 1.89
     - -40
     - high
     - slow devices with the high supply: the timing delay grows with VDD - vbn
   * - ff_hot_lv
     - ff
     - 1.71
     - 105
     - low
     - fast devices with the low supply: the timing delay shrinks
   * - ss_cold_rclow
     - ss
     - 1.80
     - -40
     - low
     - slow devices against low passives; -40 C, because the ss figures nearest their limits at the sign-off corners are at ss_cold (capture margin 6.5 ns, strobe end margin 4.0 ns, detector delay 2.6 ns, input-gate on-resistance 1458 ohm)
   * - ff_hot_rchigh
     - ff
     - 1.80
     - 105
     - high
     - fast devices against high passives; 105 C, because the ff figures nearest their limits are hot ones (detector firing before the crossing, non-overlap 0.42 ns, fine-slope share 0.29, residue linearity 7.3 mV at ff_hot)

3. Block benches at the crossings
=================================

Every block bench of ``signoff/beazc.toml`` ran once at each of the four
crossings, at the nominal sample, in one command made on 2026-12-21T16:20Z:

::

    nice -n 10 signoff sim runs/crossings.toml caparray comparator zcd timing resamp sar1_dac sar2_dac refs --corner ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh --samples 0 -j 1 --out build/crossings/blocks

Its log is ``build/crossings/blocks.log`` and each run's deck and log lie in
``build/crossings/blocks/spec/BENCH/CORNER/``. The rows that judge the block
benches are listed in Table 3.1 with the figure at each crossing; every figure
comes from the schematic netlists (no block is drawn yet) and was made by the
run of the row's bench at that crossing in the command above. The comparator's
offset row is a 30-sample mismatch row and is left out (``--samples 0``).

.. list-table:: Table 3.1: block rows at the crossings (schematic)
   :header-rows: 1
   :widths: 14 8 14 10 10 10 10 8

   * - Row
     - Bench
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rclow
     - ff_hot_rchigh
     - Status
   * - ``zcd_autozero``
     - ``zcd``
     - at most 0.1 mV
     - 0.015
     - 0.014
     - 0.0071
     - 0.0533
     - met
   * - ``zcd_stability``
     - ``zcd``
     - at least 60 deg
     - 90.97
     - 85.826
     - 85.642
     - 90.677
     - met
   * - ``sar1_ron_input``
     - ``sar1_dac``
     - at most 2000 ohm
     - 736.85
     - 524.14
     - 970.99
     - 489.49
     - met
   * - ``sar1_ron_ref``
     - ``sar1_dac``
     - at most 1500 ohm
     - 992.91
     - 589.16
     - 953.15
     - 594.79
     - met
   * - ``sar1_track``
     - ``sar1_dac``
     - at most 0.5 mV
     - 0.005
     - 0.000477
     - 0.0001
     - 0.0063
     - met
   * - ``sar1_settle``
     - ``sar1_dac``
     - at most 1 mV
     - 0.2695
     - 0.324
     - 0.2801
     - 0.3374
     - met
   * - ``refs_tau_vcm``
     - ``refs``
     - at least 5, at most 15 ns
     - 12.054
     - 8.266
     - 7.793
     - 12.813
     - met
   * - ``refs_tau_vrefl``
     - ``refs``
     - at least 5, at most 15 ns
     - 12.949
     - 8.464
     - 7.94
     - 13.834
     - met
   * - ``refs_vpre``
     - ``refs``
     - at least 0.24, at most 0.26 V
     - 0.24988
     - 0.24986
     - 0.24985
     - 0.2499
     - met
   * - ``refs_vpre_droop``
     - ``refs``
     - at most 5 mV
     - 2.1387
     - 2.6586
     - 2.6578
     - 2.1384
     - met
   * - ``refs_vref_current``
     - ``refs``
     - at least -0.01, at most 0.01 uA
     - -1.05e-12
     - -8.35e-14
     - -4.59e-12
     - -7.94e-13
     - met
   * - ``caparray_ratio``
     - ``caparray``
     - at least 7.98, at most 8.02
     - 8.0119
     - 8.0156
     - 8.0156
     - 8.0119
     - met
   * - ``ramp_rate``
     - ``resamp``
     - at least 4.5, at most 25 mV/ns
     - 9.3086
     - 14.414
     - 14.836
     - 9.1057
     - met
   * - ``ramp_ratio``
     - ``resamp``
     - at least 0.85, at most 1.15
     - 0.94274
     - 0.90102
     - 0.93155
     - 0.92273
     - met
   * - ``ramp_fine_ratio``
     - ``resamp``
     - at least 0.9, at most 1.1
     - 1.0657
     - 1.0631
     - 1.0553
     - 1.071
     - met
   * - ``ramp_fine_share``
     - ``resamp``
     - at least 0.2, at most 0.35
     - 0.22889
     - 0.29273
     - 0.22678
     - 0.2974
     - met
   * - ``ramp_run_to_det``
     - ``resamp``
     - at most 250 ns
     - 115.77
     - 74.384
     - 73.143
     - 117.41
     - met
   * - ``ramp_preset``
     - ``resamp``
     - at least -1, at most 1 mV
     - 0.1479
     - 0.12
     - 0.1056
     - 0.1701
     - met
   * - ``sar2_ron_track``
     - ``sar2_dac``
     - at most 1000 ohm
     - 172.51
     - 231.62
     - 178.98
     - 222.34
     - met
   * - ``sar2_ron_spread``
     - ``sar2_dac``
     - at most 30 %
     - 8.5166
     - 9.1521
     - 10.278
     - 8.1279
     - met
   * - ``sar2_settle``
     - ``sar2_dac``
     - at most 0.5 LSB
     - 0.19397
     - 0.000115
     - 0.000201
     - 0.000192
     - met
   * - ``sar2_sample``
     - ``sar2_dac``
     - at most 0.5 LSB
     - 0.039828
     - 0.041652
     - 0.047023
     - 0.04584
     - met
   * - ``timing_strobe_early``
     - ``timing``
     - at least 8 ns
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - ``timing_strobe_late``
     - ``timing``
     - at most 12 ns
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - ``timing_strobe_width``
     - ``timing``
     - at least 3 ns
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - ``timing_strobe_end``
     - ``timing``
     - at least 3 ns
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - ``timing_order``
     - ``timing``
     - at least 1 ns
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - ``timing_nonoverlap``
     - ``timing``
     - at least 0.3 ns
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - ``timing_capture``
     - ``timing``
     - at least 3 ns
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - ``zcd_tau``
     - ``zcd``
     - at most 0.5 ns
     - 0.3728
     - 0.287
     - 0.3142
     - 0.3361
     - met
   * - ``zcd_delay``
     - ``zcd``
     - at most 3.2 ns
     - 2.4101
     - 1.4212
     - 2.3905
     - 1.4373
     - met
   * - ``zcd_after_crossing``
     - ``zcd``
     - at least 0 ns
     - 4.491
     - 2.1186
     - 4.4748
     - 2.0437
     - met
   * - ``zcd_runup``
     - ``zcd``
     - at most 100 ps
     - 15.7
     - 23.2
     - 23.5
     - 18.3
     - met
   * - ``zcd_supply``
     - ``zcd``
     - at most 0.4 mV
     - 0.0465
     - 0.0115
     - 0.0676
     - 0.0257
     - met
   * - ``zcd_hold``
     - ``zcd``
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - ``zcd_fine_runup``
     - ``zcd``
     - at most 0.25 mV
     - 0.03168
     - 0.04512
     - 0.02208
     - 0.048
     - met
   * - ``zcd_fine_delay_runup``
     - ``zcd``
     - at most 0.25 mV
     - 0.03168
     - 0.04368
     - 0.02112
     - 0.04776
     - met
   * - ``comparator_kick``
     - ``comparator``
     - at most 1 mV
     - 0.18234
     - 0.26378
     - 0.18502
     - 0.24821
     - met

3.1 Misses
----------

The figures below, from the same runs on the schematic, miss their rows or
were not measured.

- ``timing_strobe_early`` at ss_cold_hv: not measured; signoff's messages are
  in section 3.3.
- ``timing_strobe_early`` at ff_hot_lv: not measured; signoff's messages are
  in section 3.3.
- ``timing_strobe_early`` at ss_cold_rclow: not measured; signoff's messages
  are in section 3.3.
- ``timing_strobe_early`` at ff_hot_rchigh: not measured; signoff's messages
  are in section 3.3.
- ``timing_strobe_late`` at ss_cold_hv: not measured; signoff's messages are
  in section 3.3.
- ``timing_strobe_late`` at ff_hot_lv: not measured; signoff's messages are in
  section 3.3.
- ``timing_strobe_late`` at ss_cold_rclow: not measured; signoff's messages
  are in section 3.3.
- ``timing_strobe_late`` at ff_hot_rchigh: not measured; signoff's messages
  are in section 3.3.
- ``timing_strobe_width`` at ss_cold_hv: not measured; signoff's messages are
  in section 3.3.
- ``timing_strobe_width`` at ff_hot_lv: not measured; signoff's messages are
  in section 3.3.
- ``timing_strobe_width`` at ss_cold_rclow: not measured; signoff's messages
  are in section 3.3.
- ``timing_strobe_width`` at ff_hot_rchigh: not measured; signoff's messages
  are in section 3.3.
- ``timing_strobe_end`` at ss_cold_hv: not measured; signoff's messages are in
  section 3.3.
- ``timing_strobe_end`` at ff_hot_lv: not measured; signoff's messages are in
  section 3.3.
- ``timing_strobe_end`` at ss_cold_rclow: not measured; signoff's messages are
  in section 3.3.
- ``timing_strobe_end`` at ff_hot_rchigh: not measured; signoff's messages are
  in section 3.3.
- ``timing_order`` at ss_cold_hv: not measured; signoff's messages are in
  section 3.3.
- ``timing_order`` at ff_hot_lv: not measured; signoff's messages are in
  section 3.3.
- ``timing_order`` at ss_cold_rclow: not measured; signoff's messages are in
  section 3.3.
- ``timing_order`` at ff_hot_rchigh: not measured; signoff's messages are in
  section 3.3.
- ``timing_nonoverlap`` at ss_cold_hv: not measured; signoff's messages are in
  section 3.3.
- ``timing_nonoverlap`` at ff_hot_lv: not measured; signoff's messages are in
  section 3.3.
- ``timing_nonoverlap`` at ss_cold_rclow: not measured; signoff's messages are
  in section 3.3.
- ``timing_nonoverlap`` at ff_hot_rchigh: not measured; signoff's messages are
  in section 3.3.
- ``timing_capture`` at ss_cold_hv: not measured; signoff's messages are in
  section 3.3.
- ``timing_capture`` at ff_hot_lv: not measured; signoff's messages are in
  section 3.3.
- ``timing_capture`` at ss_cold_rclow: not measured; signoff's messages are in
  section 3.3.
- ``timing_capture`` at ff_hot_rchigh: not measured; signoff's messages are in
  section 3.3.

3.2 Runs
--------

Table 3.2 lists each run of the command above with its minutes on a shared
8-core machine. The runs were made one at a time (``-j 1``), and signoff
writes each deck while the run before it is still going, so a run is timed
from the later of its deck and the end of the run before it to the last write
of its log.

.. list-table:: Table 3.2: minutes of each block run
   :header-rows: 1
   :widths: 14 12 12 12 12

   * - Bench
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rclow
     - ff_hot_rchigh
   * - ``caparray``
     - 0.02
     - 0.03
     - 0.00
     - 0.02
   * - ``comparator``
     - 0.42
     - 0.42
     - 0.43
     - 0.50
   * - ``zcd``
     - 1.42
     - 12.78
     - 11.27
     - 1.42
   * - ``timing``
     - 0.65
     - 0.58, no figures
     - 0.58
     - 0.60
   * - ``resamp``
     - 0.23
     - 0.22
     - 0.27
     - 0.33
   * - ``sar1_dac``
     - 0.73
     - 0.67
     - 0.70
     - 0.65
   * - ``sar2_dac``
     - 0.93
     - 0.77
     - 0.83
     - 0.73
   * - ``refs``
     - 0.02
     - 0.05
     - 0.03
     - 0.00

The block runs took 38.3 minutes of simulation in all.

3.3 Messages
------------

signoff printed the lines below besides the figures and the rows' verdicts.

::

    timing ff_hot_lv: the measure o4 found nothing, and other figures rest on it; see build/crossings/blocks/spec/timing/ff_hot_lv/run.log

4. Power-up
===========

``benches/power_up.sp`` ramps VDD from 0 to its value in 10 us through the
pin's 1 ohm, holds the logic's reset until 12 us, 2 us after VDD is up, and
then lets the converter convert the six DC inputs of ``convert`` from frame 0,
the first frame after the reset. The references and VIN ramp in proportion
with VDD, so no pin rises above VDD. The d_cosim bridges of the other
converter benches drive fixed levels of 0 and VDD's final value from t = 0,
which would put the full supply on the gates of the core's input buffers while
their own supply is a few hundred mV; here each logic output is its 0/1 level
times the ramping supply, driven through a kit buffer on that supply. The
logic's inputs are read at the bridge's fixed 0.9 V, which differs from half
the supply only while the reset holds the logic anyway. The run is made at tt
and at ss_cold, one command each:

::

    nice -n 10 signoff sim runs/crossings.toml power_up --corner tt -j 1 --out build/crossings/power_up/tt
    nice -n 10 signoff sim runs/crossings.toml power_up --corner ss_cold -j 1 --out build/crossings/power_up/ss_cold

Table 4.1 lists the runs with the minutes each took, from the time its deck
was written to the time its log was last written.

.. list-table:: Table 4.1: power-up runs
   :header-rows: 1
   :widths: 10 20 10 60

   * - Corner
     - Started
     - Minutes
     - Folder
   * - tt
     - 2026-12-21T16:59Z
     - not made
     - ``build/crossings/power_up/tt/spec/power_up/tt/``
   * - ss_cold
     - 2026-12-21T16:59Z
     - not made
     - ``build/crossings/power_up/ss_cold/spec/power_up/ss_cold/``

No power-up run was made, so this section has no figures.

5. Converter on three mismatch seeds
====================================

The converter ran at tt on three fixed mismatch samples on 2026-12-21T16:53Z
with:

::

    nice -n 10 signoff sim runs/crossings.toml convert_mm --corner tt -j 2 --out build/crossings/mismatch

Table 5.1 gives the code error after one common offset of each sample
(schematic, mismatch run).

.. list-table:: Table 5.1: code error on three mismatch seeds, tt (schematic)
   :header-rows: 1
   :widths: 40 20

   * - Where
     - Code error (LSB)
   * - tt sample 1
     - 0.5
   * - tt sample 2
     - 0.5
   * - tt sample 3
     - 0.5

6. Run times
============

Table 6.1 sums the minutes of the runs behind this document.

.. list-table:: Table 6.1: minutes of simulation
   :header-rows: 1
   :widths: 40 15 45

   * - Run
     - Minutes
     - Note
   * - block benches at the crossings
     - 38.3
     - 32 runs, one at a time
   * - power-up at tt
     - not run
     - not made
   * - power-up at ss_cold
     - not run
     - not made
   * - convert on three mismatch seeds
     - 28.5
     - 3 runs, two at a time, each from its deck to its log (high where a deck waited)
