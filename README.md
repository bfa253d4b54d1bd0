# beazc

beazc is a 10-bit, 2 MS/s pipelined SAR analog-to-digital converter for the
SKY130 process, made as the sensor-channel converter of a motor-control
microcontroller. It runs from 1.71 to 1.89 V and -40 to 105 C on a 20 MHz
clock. Stage 1 is a 4-bit top-plate SAR on a 1 pF array of 16 MIM units.
The same array is C1 of a comparator-based switched-capacitor residue
amplifier of gain 8: a current source ramps the output up until a
zero-crossing detector sees the virtual node return to its sampled level,
and a small sink then ramps it back at a quarter of the rate until the
detector sees the opposite crossing, so no op-amp is needed and the final
overshoot hardly depends on the level. Stage 2 is a 7-bit SAR on the 0.3 to 1.3 V span, and one overlapping
bit corrects stage-1 decision errors up to V_REF/32. The circuit is
hand-written SPICE on the kit's devices, the control logic is SystemVerilog
that runs inside ngspice through d_cosim and Verilator.

```
 VIN ─TG─┬─ C1 (16 u: 8/4/2/1/1) ─┬─ vx ─┬─ comparator 1 (vx against vr1) ─ cmp1 ──┐
 VREF ───┤ sar1_dac               │      └─ zcd ─ det ─┐                           │
 VCM ────┘                        │                    ▼                           ▼
                                  └─ C2 (2 u) ─ vout ◄─ resamp (bias, source,   logic (SystemVerilog,
 refs: vcm_s, vrefl_s, 0.25 V tap ───────────────┤     sink, two latches)      d_cosim), 21 controls
                                                  ▼                                │
                         sar2_dac (7 b, 0.34 pF) ─ comparator 2 (top2 against vr2) │
                         VREFL, VREFH, vcm_s                       timing ◄─────────┘
                                                        ordering delays, strobes
```

The design is described in [doc/architecture.rst](doc/architecture.rst), the
review of its plan in [doc/design_review.rst](doc/design_review.rst), and the
failures met while building it in [doc/design_notes.rst](doc/design_notes.rst).

## Results

The table below holds every row of the specification's limits, as judged by
`signoff run signoff/beazc.toml` in a clean clone on 2026-12-21 (the run
that `make test` makes in `.ci/run`). Every figure comes from the schematic
netlists: no block is drawn or extracted yet, and the model does not exist
yet. A figure over corners is the worst of tt, ss_cold, ss_hot and ff_hot
unless the row names one corner. Halving every forcing period of the
simulator's step moved single residue levels by up to 0.44 mV at tt and
changed no convert code (`make step-check`, design note 5.2), so the
residue figures carry a numerical error of about 0.4 mV. The residue rows
come from `signoff sim signoff/beazc.toml residue` at each corner after the
stage-2 bootstrap was changed (design note 4.11). Of the other benches
that carry the stage-2 array, only convert at tt and ff_hot, supply_step at
ff_hot and gain on three samples were run again after that change, and all
their rows held. The table keeps the clean-clone figures for those rows.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| residue_linearity | at most 4 mV, extracted | 0.33 mV at tt, 0.13 at ss_cold, 0.35 at ss_hot, 0.89 at ff_hot | schematic, `residue` | met on the schematic |
| residue_offset | -10 to 10 mV | -1.77 mV at ff_hot (worst) | schematic, `residue` | met |
| supply_step | at most 4 mV, extracted | 0.25 mV at tt, 0.63 mV at ff_hot (worst) | schematic, `supply_step` | met on the schematic |
| residue_gain | 7.96 to 8.04 at 3 sigma, tt | mean 8.0065, sigma 0.0056, so 7.990 to 8.023 (30 samples) | schematic, `gain` | met |
| comparator_offset | -15 to 15 mV at 3 sigma, tt | -11.6 to +11.5 mV (30 samples) | schematic, `comparator` | met |
| zcd_autozero, zcd_stability | at most 0.1 mV; at least 60 degrees | 0.092 mV at ss_hot (worst); 87.6 degrees at ff_hot (worst) | schematic, `zcd` | met |
| codes_typical | at most 1 LSB at tt | 0.5 LSB | schematic, `convert` | met |
| codes_corners | at most 2 LSB | 0.5 LSB at tt, ss_cold, ss_hot and ff_hot | schematic, `convert` | met |
| power | at most 0.9 mW at tt | 0.211 mW (0.155 to 0.291 mW over the corners) | schematic, `convert` | met |
| model_agreement | at most 3 mV | none | model not built | open |
| dnl_high, dnl_low | within 0.9 LSB | none | model not built | open |
| missing_codes | 0 | none | model not built | open |
| sndr (stretch) | at least 57 dB | none | model not built | open |
| logic_failures, logic_checks | 0 failures, at least 1024 checks | none | logic bench not built | open |
| logic_reset | 0 unknown outputs | none | reset test not built | open |
| flow_* (slack, violations) | no negative slack, 0 violations | none | flow not built | open |

Every unmet or open row stands in `signoff/pending` with its reason and its
attempts, so the verdict is `SIGNOFF OPEN`, not `SIGNOFF PASS`: beazc is not
signed off. The project's own rows (switches, references, ramp, timing,
detector, comparator kick, overshoot spread and last stop of the residue)
are in `signoff/beazc.toml`; those not met are listed in `signoff/pending`
too. residue_overshoot_spread, unmet at ff_hot before the stage-2
bootstrap was changed (20.2 mV against 2 mV), is now 0.70 mV at tt, 0.26 mV
at ss_cold, 0.97 mV at ss_hot and 1.53 mV at ff_hot (design note 4.11).

Outside CI, `make crossings` ran every block bench once at the four crossings
that the sign-off corners leave out, and the power-up bench at tt and ss_cold
([doc/crossings.rst](doc/crossings.rst), schematic, 2026-12-21). Every block
row holds at every crossing except four of the timing cell (the detector's
runs there were made before every detector stage was auto-zeroed): its strobe delay
reaches 12.07 ns at ss with 1.89 V and -40 C and falls to 7.76 ns at ff with
1.71 V and 105 C, against 8 to 12 ns, and the first stage-1 strobe ends 1.43
and 2.60 ns before the next clock edge at ss with 1.89 V and at ff with high
resistors and capacitors, against 3 ns. After the power-up the first six
conversions are within 0.5 LSB after one common offset at tt and ss_cold, and
every bias node is within 1 mV of its final value 0.26 us after VDD is up,
1.7 us before the reset is released. The converter on three fixed mismatch
seeds belongs to the same configuration and is not run yet.

## Set-up

The project needs the sign-off command `signoff`, which is installed on the
project's machines and judges every figure against the specification. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that every failing item is listed in `signoff/pending`. It also
needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Tcl with tcltest,
and the sky130A kit under `$PDK_ROOT`.

Build the logic and run the main job, the whole converter at typical
converting six inputs:

    make convert

Run every test, as CI does (`bash .ci/run` installs what is missing first):

    make test

Rerun residue and convert at tt with every forcing period of the
simulator's step halved, and write the change of every level and code into
the design notes (about 50 minutes on four cores; its configuration is
`runs/step_check.toml`, outside `signoff/`, so CI does not run it):

    make step-check

Run every block bench once at the four crossings of the specification's
ranges (ss at -40 C and 1.89 V, ff at 105 C and 1.71 V, ss with low and ff
with high resistors and capacitors), and the power-up bench at tt, and write
the results into [doc/crossings.rst](doc/crossings.rst) (2.3 hours of
simulation, about 1.3 hours of wall time on two cores; the configuration is
`runs/crossings.toml`, outside `signoff/`, so CI does not run it; each run
is made only when its results are missing from `build/crossings/`, and
every run takes one core):

    make -j 2 crossings

The converter on three fixed mismatch seeds at tt belongs to the same
configuration and is made by `make crossings-mismatch`.

`make test` runs `signoff run` on every configuration in `signoff/`, the
tests of the measurement code and the logic's frame test in Icarus, prints
`signoff/pending`, and ends with a line `N passed, N failed`. It also prints
the minutes of every simulation and their sum, and `.ci/run` closes with the
CPU time of everything it ran. In the clean-clone run of 2026-12-21 on 8
cores (commit 17d37f5), `signoff run` made 104 simulations in 98.8 minutes
of wall time, and the simulations' own durations added up to 665.9 minutes,
far over the 30 minutes and 200 CPU-minutes aimed at. The four convert runs
(43 to 52 minutes each), the 30 gain samples (147 minutes together), the
residue and supply_step runs (19 to 28 minutes each) and the zcd runs (18
minutes each) are the longest. That run ended `SIGNOFF FAIL`: besides the
listed rows, the four zcd runs were stopped by their 20-minute time-out, so
no zcd row was judged. The time-out is now 40 minutes; every zcd row was met
at the four corners in `signoff sim signoff/beazc.toml zcd` on the detector
netlist just before its parallel units became instances of their own (the
same circuit at the nominal sample), but the whole CI was not run again after that change. The figures
of the table come from that run, and the zcd figures from `signoff sim`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `beazc_core.sp`, which joins them |
| `rtl/` | Conversion logic and its one-vector wrapper for d_cosim |
| `benches/` | ngspice testbenches, one a file; `core.inc` (pins, core, time step) with `frame.inc` (logic in d_cosim) or `amp.inc` (bench controls) for the converter benches |
| `scripts/` | Post-processing of bench logs and the step check (Tcl) |
| `runs/` | Configurations of runs made outside CI |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `tests/` | Tests of the measurement code and the logic, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Architecture, design review and design notes |
