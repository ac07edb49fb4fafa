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

The figures below come from the run of `.ci/run` on a clean clone of commit 5a2152c (`signoff run` on both
configurations), except the power, which that run lost when four power simulations side by side ran the machine
out of memory; the power comes from the run of `.ci/run` on a clean clone of commit c83303d, which gave the power
bench two simulations again and changed nothing else. Every converter bench simulates the reservoir core from its extracted layout (Magic's extraction
with parallel fingers merged) and every other block from its schematic, with SKY130's models; the logic figures
come from Icarus and the OpenROAD flow. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, cap high),
ss_hot (ss, 1.7 V, 85 C, cap high) and ff_hot (ff, 1.9 V, 85 C, cap low). Both the dc bench and the reservoir
bench solve the trim from test-mode codes first, as production test does.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| DC error after offset and gain fit, eight inputs (LSB) | 2 | 0.42 | 0.53 | 0.49 | 0.81 | dc bench, extracted reservoir |
| DC error, 3 mismatch samples at tt (LSB) | 2 | 0.34 to 0.46 | | | | dc bench, extracted reservoir |
| Full scale, differential peak (V) | 1.20 to 1.25 | 1.2151 | 1.2203 | 1.2174 | 1.2031 | dc bench, extracted reservoir |
| Charge from vref, spread over ten inputs (fC) | 37 | 27.5 | 36.0 | 29.3 | 19.3 | dc bench, extracted reservoir |
| Trim solved by test mode | | 3 | 6 | 5 | 0 | dc bench, extracted reservoir |
| Reservoir spread after trim, after the MSB switch (LSB) | 0.5 | 0.207 | 0.271 | 0.244 | 0.266 | reservoir bench, extracted reservoir |
| Reservoir spread, 5 mismatch samples a corner (LSB) | 0.5 | 0.214 to 0.265 | 0.253 to 0.292 | 0.302 to 0.344 | 0.237 to 0.283 | reservoir bench, extracted reservoir |
| Reservoir spread at trim 4, stretch (LSB) | 0.25 | 0.248 | 0.435 | 0.244 | 0.671 | reservoir bench, extracted reservoir |
| Coarse over main threshold, less one (%) | 0.5 | 0.13 | 0.15 | 0.13 | 0.25 | coarse bench, schematic |
| Coarse less main offset, 3 sigma of 30 samples (mV) | ±16.1 | -10.1 to 9.4 | | | -13.9 to 12.7 | offset bench, schematic |
| Slowest decision on 0.5 LSB (ns) | 8.0 | 2.43 | 7.41 | 2.88 | 1.61 | decision bench, schematic |
| Main comparator noise (mV rms) | 0.45 | 0.145 | 0.118 | 0.167 | 0.178 | noise bench, schematic (.noise estimate) |
| Join: charge while a series switch conducts (fC), wait (ns) | 0.1, 0.4 | 0, 1.42 | 0, 0.80 | 0, 0.86 | 0, 1.16 | join bench, schematic |
| Test-mode reading error, block (mV) | 0.234 | 0.163 | 0.189 | 0.181 | 0.137 | test_read bench, extracted reservoir |
| Park droop over 4096 cycles (mV) | 0.234 | 0.014 | 0.011 | 0.497 | 0.533 | test_read bench, extracted reservoir (see below) |
| Test-mode reading error, whole converter, 16 codes (mV) | 0.234 | 0.144 | | | | test_read_converter bench, extracted reservoir |
| Power at 2 MS/s, vdd and vref (uW) | 250 | 150.4 (145.0 + 5.4) | | | | power bench (c83303d), logic as kit cells |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | Icarus |
| Routing violations, worst setup and hold slack (ns) | 0, 0, 0 | 0, 0.775, 0.112 | | | | OpenROAD flow at slow and fast corners |

The reservoir core's own configuration passed: zero DRC errors in KLayout and Magic, an LVS match, 26,634 um2,
933 fF of wiring, and a hand-over residue of 0.0056, 0.0265, 0.0148 and 0.0011 mV at tt, ss_cold, ss_hot and
ff_hot against 0.2 mV (settle bench on the extracted netlist), with its planted layout fault caught by LVS.

The converter's configuration ends SIGNOFF OPEN: what fails is on the pending list. The park droop misses at
85 C on the extracted netlist, where Magic gives the whole diffusion of vres and its gate edges to one finger of
the injection dummy and the device model takes them as field sidewall; the schematic gives 0.043 mV at ff_hot
(runs/attempts/test_park_droop.md), and the row stands open with a 'tool:' reason. The Python model, its rows
(SNDR, INL, DNL, agreement with the transistors) and its planted fault are not built yet. The crossed corners of
the specification's ranges were run outside CI (`make crossings`, runs/crossings/results.md), and what failed
there is listed in `signoff/pending` as well. The run on c83303d ended green (SIGNOFF PASS for the reservoir core, SIGNOFF OPEN for the converter, 210 unit
tests passed) in 87 minutes; its bench runs summed 564 CPU-minutes and spanned 83.3 minutes on 8 cores, over
the 75 minutes aimed at, with `make demo` running beside it for its last 20 minutes. The reservoir bench alone
took 316 CPU-minutes, and the power bench's two simulations ended the run alone (48.8 to 83.3 minutes).

![codes against input for a ramp at tt](doc/ramp_tt.png)

The plot is written by `make demo` (transistors at tt with the extracted reservoir, logic in Icarus, 16
conversions of a slow ramp at the middle trim); on commit c83303d its largest error after an offset and gain fit was 0.63 LSB, with
an LSB of 2.374 mV.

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
then the CPU time of every bench run, their sum and their span. `make layout` draws the reservoir core and
`make extract` extracts it and merges its parallel fingers; `make tables` refills the C_aux table and the C_reset
decoder from whole-converter simulations at tt on that netlist; `make crossings` runs the block benches at the
crossed corners outside CI; and `make flow` runs the place-and-route flow of the logic alone.

## Tools

The project needs ngspice with its XSPICE code models and Icarus (d_cosim), Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts, Magic and KLayout (through `signoff`), SKY130 under `$PDK_ROOT`, Python 3 with numpy,
matplotlib, pytest and gdstk, and
`signoff`, the sign-off command of this workplace, which runs the benches at every corner and mismatch sample
and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
