# beazc

beazc is a 10-bit, 2 MS/s pipelined SAR analog-to-digital converter for the
SKY130 process, made as the sensor-channel converter of a motor-control
microcontroller. It runs from 1.71 to 1.89 V and -40 to 105 C on a 20 MHz
clock. Stage 1 is a 4-bit top-plate SAR on a 1 pF array of 16 MIM units.
The same array is C1 of a comparator-based switched-capacitor residue
amplifier of gain 8: a current source ramps the output until a zero-crossing
detector sees the virtual node return to its sampled level, so no op-amp is
needed. Stage 2 is a 7-bit SAR on the 0.3 to 1.3 V span, and one overlapping
bit corrects stage-1 decision errors up to V_REF/32. The circuit is
hand-written SPICE on the kit's devices, the control logic is SystemVerilog
that runs inside ngspice through d_cosim and Verilator.

```
 VIN ─TG─┬─ C1 (16 u: 8/4/2/1/1) ─┬─ vx ─┬─ comparator 1 (vx against vr1) ─ cmp1 ──┐
 VREF ───┤ sar1_dac               │      └─ zcd ─ det ─┐                           │
 VCM ────┘                        │                    ▼                           ▼
                                  └─ C2 (2 u) ─ vout ◄─ resamp (bias, source,   logic (SystemVerilog,
 refs: vcm_s, vrefl_s, 0.25 V tap ───────────────┤     steering, stop latch)   d_cosim), 21 controls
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
`signoff run signoff/beazc.toml` on 2026-12-20 (the run that `make test`
makes). Every figure comes from the schematic netlists: no block is drawn or
extracted yet, and the model does not exist yet. A figure over corners is the
worst of tt, ss_cold, ss_hot and ff_hot unless the row names one corner.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| residue_linearity | at most 4 mV, extracted | 7.8 mV at tt, 9.1 mV at ss_cold | schematic, `residue` | unmet |
| residue_offset | -10 to 10 mV | 0.63 mV at tt, 1.44 mV at ss_cold | schematic, `residue` | met |
| supply_step | at most 4 mV, extracted | 8.0 mV at tt, 15.5 mV at ss_hot | schematic, `supply_step` | unmet |
| residue_gain | 7.96 to 8.04 at 3 sigma, tt | mean 8.079, sigma 0.039 (30 samples) | schematic, `gain` | unmet |
| comparator_offset | -15 to 15 mV at 3 sigma, tt | -11.3 to +10.6 mV (30 samples) | schematic, `comparator` | met |
| zcd_autozero | at most 0.1 mV | 0.07 mV at tt, 0.19 mV at ss_hot | schematic, `zcd` | unmet at ss_hot |
| codes_typical | at most 1 LSB at tt | 1 LSB | schematic, `convert` | met |
| codes_corners | at most 2 LSB | 1.5 LSB at ss_cold | schematic, `convert` | met |
| power | at most 0.9 mW at tt | 0.174 mW | schematic, `convert` | met |
| model_agreement | at most 3 mV | none | model not built | open |
| dnl_high, dnl_low | within 0.9 LSB | none | model not built | open |
| missing_codes | 0 | none | model not built | open |
| sndr (stretch) | at least 57 dB | none | model not built | open |
| logic_failures, logic_checks | 0 failures, at least 1024 checks | none | logic bench not built | open |
| logic_reset | 0 unknown outputs | none | reset test not built | open |
| flow_* (slack, violations) | no negative slack, 0 violations | none | flow not built | open |

Every unmet or open row stands in `signoff/pending` with its reason, so the
verdict is `SIGNOFF OPEN`, not `SIGNOFF PASS`: beazc is not signed off.

The six inputs of `convert` at tt give the codes below (schematic, same
run). The common offset removed is +1.0 LSB, and the run took 6.2 minutes
of one core.

| VIN (V) | Code | Ideal | Error after offset (LSB) |
|---|---|---|---|
| 0.49620 | 508 | 508 | -1 |
| 0.96120 | 986 | 984 | +1 |
| 0.00312 | 3 | 3 | -1 |
| 0.53275 | 546 | 545 | 0 |
| 0.27975 | 287 | 286 | 0 |
| 0.71330 | 731 | 730 | 0 |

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

`make test` runs `signoff run` on every configuration in `signoff/`, the
tests of the measurement code and the logic's frame test in Icarus, prints
`signoff/pending`, and ends with a line `N passed, N failed`. On 8 cores it
took 46 minutes in the CI run of 2026-12-20, over the 30 minutes aimed at.
The two 30-sample mismatch runs (`comparator` and `gain`) take more than half
of that time.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `beazc_core.sp`, which joins them |
| `rtl/` | Conversion logic and its one-vector wrapper for d_cosim |
| `benches/` | ngspice testbenches, one a file, and `frame.inc`, shared by the converter benches |
| `scripts/` | Post-processing of bench logs (Tcl) and the generators of repeated netlist lines |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `tests/` | Tests of the measurement code and the logic, with their inputs in `tests/cases/` |
| `doc/` | Architecture, design review and design notes |
