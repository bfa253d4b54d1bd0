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
`signoff run signoff/beazc.toml` in a clean clone on 2026-12-21 (commit
73f8b31, the run that `make test` makes in `.ci/run`). The stage-1 array
with C2 is drawn (`layout/caparray.tcl`) and every bench simulates its
Magic extraction; every other block is its schematic, and the model does
not exist yet. A figure over corners is the worst of tt, ss_cold, ss_hot
and ff_hot unless the row names one corner. Halving every forcing period of
the simulator's step moved single residue levels by up to 0.43 mV at tt and
changed no convert code (`make step-check`, design note 5.2), so the
residue figures carry a numerical error of about 0.4 mV. That error covers
the step only; the residue benches hold stage 2 idle, so they leave out
stage 2's effect on the transfer.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| residue_linearity | at most 4 mV, extracted | 0.72 mV at tt, 0.83 at ss_cold, 0.94 at ss_hot; no value at ff_hot | drawn array, `residue`; stage 2 idle and neither comparator strobed; not measured with stage 2 converting | unmet: two levels at ff_hot stay at the preset, with the bench's new step suspected (design note 4.12) |
| residue_offset | -10 to 10 mV | -1.01 mV at tt (worst of three); no value at ff_hot | drawn array, `residue`; stage 2 idle and neither comparator strobed; not measured with stage 2 converting | unmet at ff_hot (no value) |
| supply_step | at most 4 mV, extracted | 0.73 mV at ss_hot (worst) | drawn array, `supply_step` | met on the drawn array |
| residue_gain | 7.96 to 8.04 at 3 sigma, tt | 7.992 to 8.034 (30 samples) | drawn array, `gain`; stage 2 idle and neither comparator strobed; not measured with stage 2 converting | met |
| comparator_offset | -15 to 15 mV at 3 sigma, tt | -9.2 to +9.3 mV (30 samples) | drawn array, `comparator` | met |
| zcd_autozero | at most 0.1 mV | 0.1041 mV at ss_hot | drawn array, `zcd` | unmet at ss_hot |
| zcd_stability | at least 60 degrees | 87.6 degrees at ff_hot (worst) | drawn array, `zcd` | met |
| codes_typical | at most 1 LSB at tt | 0.5 LSB | drawn array, `convert` | met |
| codes_corners | at most 2 LSB | 0.5 LSB at tt, ss_cold, ss_hot and ff_hot | drawn array, `convert` | met |
| power | at most 0.9 mW at tt | 0.211 mW, analog blocks and references; the logic in d_cosim draws no current, so its power is not included | drawn array, `convert` | met |
| model_agreement | at most 3 mV | none | model not built | open |
| dnl_high, dnl_low | within 0.9 LSB | none | model not built | open |
| missing_codes | 0 | none | model not built | open |
| sndr (stretch) | at least 57 dB | none | model not built | open |
| logic_failures, logic_checks | 0 failures, at least 1024 checks | none | logic bench not built | open |
| logic_reset | 0 unknown outputs | none | reset test not built | open |
| flow_* (slack, violations) | no negative slack, 0 violations | none | flow not built | open |

The drawn array passes its own configuration, `signoff run
signoff/caparray.toml` (DRC in KLayout and Magic, LVS, C1/C2 of 8.0136 at
tt against 8 +/- 0.2 %, and its two planted faults caught), and appears in
[doc/architecture.rst](doc/architecture.rst), section 7.

Every unmet or open row stands in `signoff/pending` with its reason and its
attempts, so the verdict is `SIGNOFF OPEN`, not `SIGNOFF PASS`: beazc is not
signed off. The project's own rows (switches, references, ramp, timing,
detector, comparator kick, overshoot spread and last stop of the residue)
are in `signoff/beazc.toml`; those not met are listed in `signoff/pending`
too. Of these only the residue's overshoot spread and last stop have no
value at ff_hot, for the reason of residue_linearity.

Outside CI, `make crossings` ran every block bench once at the four crossings
that the sign-off corners leave out ([doc/crossings.rst](doc/crossings.rst),
2026-12-21, with the drawn array where a bench holds it; signoff labels these
runs schematic because the other cells are). Every detector row, now on the
rebuilt detector bench, and every row of the switches, references, DACs,
ramp and comparator holds at every crossing. The timing rows are not
measured there: at ff with 1.71 V and 105 C the bench did not find the
fourth stage-1 decision, so no timing row has a value at the crossings; the
runs before showed the strobe delay at 12.07 ns at ss with 1.89 V and -40 C
and 7.76 ns at ff with 1.71 V and 105 C, against 8 to 12 ns. The converter
on three fixed mismatch seeds at tt reads within 0.5 LSB after one common
offset in each. The power-up runs at tt and ss_cold were made again after
the benches changed and had not finished at the time of writing; the runs
before found the first six conversions within 0.5 LSB at both.

## Set-up

The project needs the sign-off command `signoff`, which is installed on the
project's machines and judges every figure against the specification. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that every failing item is listed in `signoff/pending`. It also
needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Tcl with tcltest,
Magic (for the drawn cells), KLayout's Python module in `$PYTHON_EXE` (for
the layout pictures only), and the sky130A kit under `$PDK_ROOT`.

Draw the stage-1 array (`build/layout/caparray.gds`, from
`layout/caparray.tcl`; `make test` does this first) and remake its picture
in `doc/`:

    make layout
    make layout-png

Build the logic and run the main job, the whole converter at typical
converting six inputs:

    make convert

Run every test, as CI does (`bash .ci/run` installs what is missing first):

    make test

Rerun residue and convert at tt with every forcing period of the
simulator's step halved, and write the change of every level and code into
the design notes (about 16 minutes on four cores; its configuration is
`runs/step_check.toml`, outside `signoff/`, so CI does not run it):

    make step-check

Run every block bench once at the four crossings of the specification's
ranges (ss at -40 C and 1.89 V, ff at 105 C and 1.71 V, ss with low and ff
with high resistors and capacitors), and the power-up bench at tt and
ss_cold, and write the results into [doc/crossings.rst](doc/crossings.rst)
(the block benches took about 37 minutes on one core of a loaded machine,
and each power-up run takes over 20 minutes; the configuration is
`runs/crossings.toml`, outside `signoff/`, so CI does not run it; each run
is made only when its results are missing from `build/crossings/`, and
every run takes one core):

    make -j 2 crossings

The converter on three fixed mismatch seeds at tt belongs to the same
configuration and is made by `make crossings-mismatch`.

`make test` draws the array, runs `signoff run` on every configuration in
`signoff/`, the tests of the measurement code and the logic's frame test in
Icarus, prints `signoff/pending`, and ends with a line `N passed, N failed`.
It also prints the minutes of every simulation and their sum, and `.ci/run`
closes with the CPU time of everything it ran. In the clean-clone run of
2026-12-22 on 8 cores (commit b820aa4, empty HOME, no other runs on the
machine), `.ci/run` took 28.5 minutes, of which `signoff run
signoff/beazc.toml` made 104 simulations in 28.1 minutes of wall time; the
simulations' own durations added up to 197.6 minutes, and the CPU time of
`.ci/run` and all it ran was 199.5 minutes of user and 1.1 of system time,
200.6 CPU-minutes. That is just over the 200 CPU-minutes aimed at and within
the 30 minutes of wall time. The clean-clone run of ee741a1 half an hour
before, with the same benches, took 30.0 minutes and 213.9 CPU-minutes, so
runs of the same commit spread by about 7 %; the run of 73f8b31 took 30.1
minutes and 187.6 CPU-minutes with one or two other ngspice runs on the
machine, and the run before that 98.8 minutes and 665.9 summed minutes. The
longest runs of b820aa4 were residue (8.9 to 15.5 minutes), convert (8.8 to
10.1), supply_step (3.8 to 8.1), the 30 gain samples (1.4 to 2.2 each) and
zcd (1.9 to 2.1). Both runs of 2026-12-22 ended '62 passed, 0 failed' and
`SIGNOFF OPEN` for beazc: every row they found unmet (the residue rows at
ff_hot with no value, zcd_autozero at 0.1041 mV at ss_hot) is listed in
`signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `beazc_core.sp`, which joins them |
| `layout/` | Magic Tcl of each drawn cell, and the script that makes its picture |
| `rtl/` | Conversion logic and its one-vector wrapper for d_cosim |
| `benches/` | ngspice testbenches, one a file; `core.inc` (pins, core, time step) with `frame.inc` (logic in d_cosim) or `amp.inc` (bench controls) for the converter benches |
| `scripts/` | Post-processing of bench logs and the step check (Tcl) |
| `runs/` | Configurations of runs made outside CI |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `tests/` | Tests of the measurement code and the logic, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Architecture, design review and design notes |
