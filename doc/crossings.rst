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
crossings, at the nominal sample, in one command made on 2026-12-21T06:48Z:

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
     - 0.0183
     - 0.0147
     - 0.0002
     - 0.0572
     - met
   * - ``zcd_stability``
     - ``zcd``
     - at least 60 deg
     - 107.74
     - 107.44
     - 107.43
     - 107.6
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
     - 0.0043
     - 0.00046
     - 0.0001
     - 0.0054
     - met
   * - ``sar1_settle``
     - ``sar1_dac``
     - at most 1 mV
     - 0.24
     - 0.2629
     - 0.2509
     - 0.2913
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
     - 8
     - 8
     - 8
     - 8
     - met
   * - ``ramp_rate``
     - ``resamp``
     - at least 4.5, at most 25 mV/ns
     - 9.7029
     - 15.172
     - 15.64
     - 9.4822
     - met
   * - ``ramp_ratio``
     - ``resamp``
     - at least 0.85, at most 1.15
     - 0.94107
     - 0.89756
     - 0.92892
     - 0.92061
     - met
   * - ``ramp_fine_ratio``
     - ``resamp``
     - at least 0.9, at most 1.1
     - 1.0642
     - 1.0622
     - 1.053
     - 1.0698
     - met
   * - ``ramp_fine_share``
     - ``resamp``
     - at least 0.2, at most 0.35
     - 0.22749
     - 0.29278
     - 0.22651
     - 0.29621
     - met
   * - ``ramp_run_to_det``
     - ``resamp``
     - at most 250 ns
     - 111.1
     - 70.668
     - 69.427
     - 112.75
     - met
   * - ``ramp_preset``
     - ``resamp``
     - at least -1, at most 1 mV
     - 0.1374
     - 0.1089
     - 0.0958
     - 0.1581
     - met
   * - ``sar2_ron_track``
     - ``sar2_dac``
     - at most 1000 ohm
     - 214.61
     - 313.61
     - 263.09
     - 270.37
     - met
   * - ``sar2_ron_spread``
     - ``sar2_dac``
     - at most 30 %
     - 15.876
     - 18.767
     - 26.262
     - 13.358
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
     - 0.040787
     - 0.045411
     - 0.046262
     - 0.050413
     - met
   * - ``timing_strobe_early``
     - ``timing``
     - at least 8 ns
     - 11.578
     - 7.7645 (missed)
     - 8.2548
     - 11.093
     - missed
   * - ``timing_strobe_late``
     - ``timing``
     - at most 12 ns
     - 12.072 (missed)
     - 8.0789
     - 8.5525
     - 11.627
     - missed
   * - ``timing_strobe_width``
     - ``timing``
     - at least 3 ns
     - 4.8376
     - 3.1808
     - 3.3499
     - 4.6866
     - met
   * - ``timing_strobe_end``
     - ``timing``
     - at least 3 ns
     - 1.432 (missed)
     - 8.635
     - 7.1389
     - 2.5989 (missed)
     - missed
   * - ``timing_order``
     - ``timing``
     - at least 1 ns
     - 1.765
     - 1.2034
     - 1.1209
     - 1.8082
     - met
   * - ``timing_nonoverlap``
     - ``timing``
     - at least 0.3 ns
     - 0.57992
     - 0.47217
     - 0.65099
     - 0.44319
     - met
   * - ``timing_capture``
     - ``timing``
     - at least 3 ns
     - 4.8314
     - 10.745
     - 9.2575
     - 6.0055
     - met
   * - ``zcd_tau``
     - ``zcd``
     - at most 0.5 ns
     - 0.2924
     - 0.2464
     - 0.2563
     - 0.278
     - met
   * - ``zcd_delay``
     - ``zcd``
     - at most 3.2 ns
     - 2.2764
     - 1.3294
     - 2.2211
     - 1.3848
     - met
   * - ``zcd_after_crossing``
     - ``zcd``
     - at least 0 ns
     - 4.3542
     - 2.131
     - 4.3725
     - 2.1591
     - met
   * - ``zcd_runup``
     - ``zcd``
     - at most 100 ps
     - 8.9
     - 6.9
     - 2.7
     - 1.5
     - met
   * - ``zcd_supply``
     - ``zcd``
     - at most 0.4 mV
     - 0.0361
     - 0.0154
     - 0.0936
     - 0.0386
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
     - 0.01824
     - 0.00672
     - 0.0144
     - 0.01056
     - met
   * - ``zcd_fine_delay_runup``
     - ``zcd``
     - at most 0.25 mV
     - 0.018
     - 0.00456
     - 0.01608
     - 0.00864
     - met
   * - ``comparator_kick``
     - ``comparator``
     - at most 1 mV
     - 0.20325
     - 0.29919
     - 0.20721
     - 0.27889
     - met

3.1 Misses
----------

The figures below, from the same runs on the schematic, miss their rows or
were not measured.

- ``timing_strobe_early`` at ff_hot_lv: 7.7645 ns against at least 8 ns
  (schematic, run ``timing/ff_hot_lv``); the row is the earliest strobe after
  the edge of its trial.
- ``timing_strobe_late`` at ss_cold_hv: 12.072 ns against at most 12 ns
  (schematic, run ``timing/ss_cold_hv``); the row is the latest strobe after
  the edge of its trial.
- ``timing_strobe_end`` at ss_cold_hv: 1.432 ns against at least 3 ns
  (schematic, run ``timing/ss_cold_hv``); the row is the end of each strobe
  pulse before the next half-cycle edge.
- ``timing_strobe_end`` at ff_hot_rchigh: 2.5989 ns against at least 3 ns
  (schematic, run ``timing/ff_hot_rchigh``); the row is the end of each strobe
  pulse before the next half-cycle edge.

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
     - 0.02
     - 0.02
     - 0.00
   * - ``comparator``
     - 0.52
     - 0.88
     - 0.93
     - 0.68
   * - ``zcd``
     - 5.45
     - 5.10
     - 5.92
     - 6.08
   * - ``timing``
     - 6.38
     - 4.77
     - 5.22
     - 4.93
   * - ``resamp``
     - 0.57
     - 0.57
     - 0.62
     - 0.58
   * - ``sar1_dac``
     - 2.00
     - 1.87
     - 2.03
     - 1.87
   * - ``sar2_dac``
     - 2.57
     - 2.45
     - 2.23
     - 2.03
   * - ``refs``
     - 0.07
     - 0.08
     - 0.07
     - 0.08

The block runs took 66.6 minutes of simulation in all.

3.3 Messages
------------

signoff printed nothing besides the figures and the rows' verdicts.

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
     - 2026-12-21T07:56Z
     - 29.7
     - ``build/crossings/power_up/tt/spec/power_up/tt/``
   * - ss_cold
     - 2026-12-21T07:56Z
     - 43.6
     - ``build/crossings/power_up/ss_cold/spec/power_up/ss_cold/``

4.1 Bias nodes
--------------

Each bias node is compared at the end of the ramp (10 us) with its settled
value, taken 10 ns before the reset is released (11.99 us). A node has reached
it when within 1 mV; the settling time is the last time before 11.99 us at
which the node was more than 1 mV away, and the drift is its move over the
last 500 ns before 11.99 us.

Table 4.2 gives the bias nodes at tt (schematic, power-up run at tt). The
supply at the pin was 1.7999 V at the end of the ramp, and the largest current
drawn from it before the release was 0.13346 mA.

.. list-table:: Table 4.2: bias nodes after the supply ramp, tt (schematic)
   :header-rows: 1
   :widths: 14 18 9 9 9 8 9 9

   * - Node
     - What
     - At 10 us (V)
     - Settled (V)
     - Error (mV)
     - Within 1 mV
     - Last off by 1 mV (us)
     - Drift (mV)
   * - ``xcore.vbn``
     - vbn, NMOS bias line from resamp
     - 0.7634
     - 0.7637
     - -0.30
     - yes
     - 9.967
     - 0.0000
   * - ``xcore.vbp``
     - vbp, PMOS bias line from resamp
     - 0.5233
     - 0.5227
     - +0.52
     - yes
     - 9.990
     - 0.0000
   * - ``xcore.xzcd.xfe.pa``
     - detector leg A (gain stages)
     - 0.5802
     - 0.5789
     - +1.26
     - no
     - 10.008
     - 0.0000
   * - ``xcore.xzcd.pb``
     - detector leg B (decision stage)
     - 0.5802
     - 0.5789
     - +1.24
     - no
     - 10.007
     - 0.0000
   * - ``xcore.xzcd.vcas``
     - detector cascode bias
     - 1.3734
     - 1.3742
     - -0.75
     - yes
     - 9.989
     - 0.0000
   * - ``xcore.vcm_s``
     - vcm_s, filtered VCM
     - 0.4995
     - 0.5000
     - -0.48
     - yes
     - 9.990
     - 0.0000
   * - ``xcore.vrefl_s``
     - vrefl_s, filtered VREFL
     - 0.2995
     - 0.2999
     - -0.30
     - yes
     - 9.976
     - 0.0007
   * - ``xcore.vpre``
     - vpre, 0.25 V preset tap
     - 0.2463
     - 0.2499
     - -3.59
     - no
     - 10.182
     - 0.0001
   * - ``xcore.xresamp.vramp``
     - vramp, ramp source diode
     - 0.6588
     - 0.6582
     - +0.61
     - yes
     - 9.990
     - 0.0000

Table 4.3 gives the bias nodes at ss_cold (schematic, power-up run at
ss_cold). The supply at the pin was 1.7099 V at the end of the ramp, and the
largest current drawn from it before the release was 0.11238 mA.

.. list-table:: Table 4.3: bias nodes after the supply ramp, ss_cold (schematic)
   :header-rows: 1
   :widths: 14 18 9 9 9 8 9 9

   * - Node
     - What
     - At 10 us (V)
     - Settled (V)
     - Error (mV)
     - Within 1 mV
     - Last off by 1 mV (us)
     - Drift (mV)
   * - ``xcore.vbn``
     - vbn, NMOS bias line from resamp
     - 0.7972
     - 0.7974
     - -0.26
     - yes
     - 9.961
     - 0.0000
   * - ``xcore.vbp``
     - vbp, PMOS bias line from resamp
     - 0.3618
     - 0.3614
     - +0.42
     - yes
     - 9.989
     - 0.0000
   * - ``xcore.xzcd.xfe.pa``
     - detector leg A (gain stages)
     - 0.4247
     - 0.4234
     - +1.26
     - no
     - 10.008
     - 0.0000
   * - ``xcore.xzcd.pb``
     - detector leg B (decision stage)
     - 0.4247
     - 0.4234
     - +1.24
     - no
     - 10.008
     - 0.0000
   * - ``xcore.xzcd.vcas``
     - detector cascode bias
     - 1.5592
     - 1.5597
     - -0.44
     - yes
     - 9.988
     - 0.0000
   * - ``xcore.vcm_s``
     - vcm_s, filtered VCM
     - 0.4994
     - 0.5000
     - -0.59
     - yes
     - 9.991
     - 0.0000
   * - ``xcore.vrefl_s``
     - vrefl_s, filtered VREFL
     - 0.2995
     - 0.2999
     - -0.37
     - yes
     - 9.978
     - 0.0007
   * - ``xcore.vpre``
     - vpre, 0.25 V preset tap
     - 0.2455
     - 0.2499
     - -4.36
     - no
     - 10.254
     - 0.0008
   * - ``xcore.xresamp.vramp``
     - vramp, ramp source diode
     - 0.4679
     - 0.4674
     - +0.52
     - yes
     - 9.989
     - 0.0000

4.2 First conversions
---------------------

Table 4.4 lists the codes of the first six conversions after the reset against
the ideal floor(1024 VIN / VREF), raw and after the one common offset that
minimises the worst error: -1.50 LSB at tt (worst error after it 0.50 LSB);
-1.50 LSB at ss_cold (worst error after it 0.50 LSB) (schematic, the power-up
runs; the code of frame f is read at h8 of frame f + 1).

.. list-table:: Table 4.4: first conversions after reset (schematic)
   :header-rows: 1
   :widths: 6 10 7 8 9 9 8 9 9

   * - Frame
     - VIN (V)
     - Ideal
     - Code, tt
     - Raw error, tt
     - After offset, tt
     - Code, ss_cold
     - Raw error, ss_cold
     - After offset, ss_cold
   * - 0
     - 0.49620
     - 508
     - 507
     - -1
     - +0.50
     - 506
     - -2
     - -0.50
   * - 1
     - 0.96120
     - 984
     - 982
     - -2
     - -0.50
     - 983
     - -1
     - +0.50
   * - 2
     - 0.00312
     - 3
     - 1
     - -2
     - -0.50
     - 1
     - -2
     - -0.50
   * - 3
     - 0.53275
     - 545
     - 544
     - -1
     - +0.50
     - 544
     - -1
     - +0.50
   * - 4
     - 0.27975
     - 286
     - 284
     - -2
     - -0.50
     - 285
     - -1
     - +0.50
   * - 5
     - 0.71330
     - 730
     - 728
     - -2
     - -0.50
     - 729
     - -1
     - +0.50

4.3 Rows
--------

Table 4.5 judges the power-up rows of ``runs/crossings.toml`` on these runs
(schematic, the power-up run of each corner). A stretch row is printed and
gates nothing.

.. list-table:: Table 4.5: power-up rows (schematic)
   :header-rows: 1
   :widths: 16 34 14 12 12

   * - Row
     - About
     - Limit
     - tt
     - ss_cold
   * - ``power_up_codes``
     - first six conversions after reset, after one common offset
     - at most 1 LSB
     - 0.5 (met)
     - 0.5 (met)
   * - ``power_up_bias_still``
     - largest move of a bias node over the last 500 ns before the reset is released
     - at most 0.1 mV
     - 0.0007 (met)
     - 0.0008 (met)
   * - ``power_up_bias_settle``
     - latest time a bias node is more than 1 mV from its value at the release (12 us), 1.5 us after VDD is up
     - at most 11.5 us
     - 10.182 (met)
     - 10.254 (met)
   * - ``power_up_bias_at_ramp_end``
     - bias nodes more than 1 mV from their settled value at the end of the ramp; the reset waits 2 us more
     - at most 0 (stretch)
     - 3 (not met, stretch)
     - 3 (not met, stretch)

5. Converter on three mismatch seeds
====================================

The configuration holds the run: bench ``convert_mm`` (the deck of
``convert``) with the row ``codes_mismatch`` (at most 1 LSB at tt on each of
three fixed mismatch samples, seeds 1 to 3). It is not made yet. It is made
with ``make crossings-mismatch``, which runs::

    nice -n 10 signoff sim runs/crossings.toml convert_mm --corner tt -j 2 --out build/crossings/mismatch

This section then gives its figures.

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
     - 66.6
     - 32 runs, one at a time
   * - power-up at tt
     - 29.7
     - one run
   * - power-up at ss_cold
     - 43.6
     - one run
   * - convert on three mismatch seeds
     - not run
     - waits for the time-step change of benches/core.inc
