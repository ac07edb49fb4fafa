# sapquell

sapquell is a 10-bit, 2 MS/s fully differential SAR ADC for the column readout of an image sensor on SKY130 at
1.8 V. Every column shares one 1.2 V reference, so the large MSB charge of each converter must not depend on its
code. The coarse array and the MSB segment draw their charge from a local 32 pF reservoir C_ref, and an
auxiliary capacitor C_aux chosen by the coarse code tops that charge up to the same total for every code
(capacitive reference stabilization). A reset capacitor C_reset does the same for the return of the arrays at
the end of the conversion. Only the six fine bits switch between the reference and ground.

```
 vinp, vinn ─> sampler ─┬─> topp, topn ───> cdac_main ───> comparator_main ───┐
                        └─> ctopp, ctopn ─> cdac_coarse ─> comparator_coarse ─┤
 vref ──> reservoir (C_ref, C_aux, C_reset, test follower) ── vres ─┬─> MSB    │
                                                                    └─> coarse │
                                                                               v
 clk, rst_n, start, trim, test_en, tc ──────────────────────────> sar_control ──> dout[9:0], dvalid
```

The circuits are hand-written SPICE in `circuit/` (one block a file), the control is SystemVerilog in `rtl/`,
and the benches are ngspice decks in `benches/`. The datasheet is [doc/datasheet.rst](doc/datasheet.rst); the
review of the plan and its findings are in [doc/design_review.rst](doc/design_review.rst), and the failures met
during design in [doc/failures.rst](doc/failures.rst).

## Results

Every figure below comes from transistor-level simulation of the schematic (no block is drawn yet) with
SKY130's models, in the run of `.ci/run` on a clean clone of the commit that joined the comparators to their
top plates (`signoff run signoff/sapquell.toml`); the logic figures come from Icarus and the OpenROAD flow. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, cap high), ss_hot (ss, 1.7 V, 85 C, cap high) and
ff_hot (ff, 1.9 V, 85 C, cap low).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| DC error after offset and gain fit, eight inputs (LSB) | 2 | 0.39 | 0.99 | 0.59 | 0.52 | dc bench, schematic |
| DC error, 3 mismatch samples at tt (LSB) | 2 | 0.44 to 0.64 | | | | dc bench, schematic |
| Full scale, differential peak (V) | | 1.296 | 1.305 | 1.303 | 1.286 | dc bench, schematic |
| Hand-over residue at the first fine decision (mV) | | 0.068 | 0.023 | 0.001 | 0.17 | dc bench, schematic |
| Reference charge spread over the eight inputs (fC) | | 79 | 141 | 101 | 72 | dc bench, schematic |
| Coarse over main threshold, less one (%) | 0.5 | | 0.39 | | 0.47 | coarse bench, schematic |
| Reservoir spread after trim, larger of c8 and c17 (LSB) | 0.5 | 0.154 | 0.304 | 0.284 | 0.247 | reservoir bench, schematic |
| Reservoir spread, 5 mismatch samples a corner, c8 (LSB) | 0.5 | 0.096 to 0.149 | 0.120 to 0.130 | 0.123 to 0.166 | 0.105 to 0.156 | reservoir bench, schematic |
| Reservoir spread at trim 4, c8, stretch (LSB) | 0.25 | 0.071 | 0.167 | 0.148 | 0.156 | reservoir bench, schematic |
| Chosen trim, and its check against the prediction (LSB) | | 4, 0 | 5, 0.18 | 4, 0 | 3, 0.17 | reservoir bench, schematic |
| Test-mode reading error, park droop (mV) | 0.234, 0.234 | 0.15, 0.02 | 0.17, 0.02 | 0.16, 0.06 | 0.11, 0.04 | test_read bench, schematic (see below) |
| Power at 2 MS/s, vdd and vref (uW) | 250 | 140.3 (135.1 + 5.2) | | | | power bench, schematic, logic as kit cells |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | Icarus |
| Routing violations, worst setup and hold slack (ns) | 0, 0, 0 | 0, 0.84, 0.12 | | | | OpenROAD flow at slow and fast corners, 5% derate |

That CI run ended SIGNOFF FAIL on two items, which were changed after it and rerun alone. In the test-read
bench, device bypass let the parked reservoir with all of C_aux drift by 0.26 to 1.05 mV, so the deck now turns
it off, and its figures above are from `signoff sim signoff/sapquell.toml test_read` at the four corners. The
planted circuit fault, which kept the comparator join always on, left the coarse bench with no figure rather
than a missed one. It now restores a whole quarter of fixed coarse capacitance, and `signoff sim` of the coarse
bench on a patched copy gave 1.24% (ss_cold) and 1.29% (ff_hot) against 0.5%, so the row moves from met to
missed; the fault check itself was not rerun. The bench runs of that CI run summed 275.9
CPU-minutes against the plan's 240, which stands in the pending list. The spread after trim is the one predicted from two bank settings, and one
conversion at the chosen trim checks it (within 0.28 LSB at every corner and sample). The C_aux table and the
C_reset decoder were filled by `make tables` at tt for this circuit. Rows not met yet, and parts of the
specification not built yet (the Python model, the drawn reservoir, two of the four planted faults), are
listed with their reasons in `signoff/pending`, which CI prints.

![codes against input for a ramp at tt](doc/ramp_tt.png)

The plot is written by `make demo` (transistors at tt, logic in Icarus, 16 conversions of a slow ramp); its
largest error after an offset and gain fit was 0.68 LSB.

## Use

Two commands do all the set-up on a fresh machine of this project's kind. The first converts a ramp of 16
inputs at tt with the whole converter (transistors, logic in Icarus through d_cosim) and writes a plot of codes
against input to `build/demo/ramp_tt.png`; the second runs the tests, as CI does.

```
make demo
bash .ci/run
```

`bash .ci/run` installs the packages it uses, builds the logic (d_cosim model, synthesised netlist, logic
tests) and runs `make test`: the unit tests (pytest), then `signoff run` on every configuration in `signoff/`,
then the CPU time of every bench run and their sum. `make tables` refills the C_aux table and the C_reset
decoder from a test-mode simulation at tt, and `make flow` runs the place-and-route flow of the logic alone.

## Tools

The project needs ngspice with its XSPICE code models and Icarus (d_cosim), Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts, SKY130 under `$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and
`signoff`, the sign-off command of this workplace, which runs the benches at every corner and mismatch sample
and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
