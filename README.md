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

RESULTS_TABLE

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
`signoff/pending`, and ends with a line `N passed, N failed`.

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
