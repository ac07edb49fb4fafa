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
the benches are ngspice decks in `benches/`, and the Python model of the converter's errors and noise, which
takes its parameters from block simulations at each corner, is `sapquell/model.py`. The datasheet is [doc/datasheet.rst](doc/datasheet.rst); the
review of the plan and its findings are in [doc/design_review.rst](doc/design_review.rst), and the failures met
during design in [doc/failures.rst](doc/failures.rst).

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit 0111740 (`signoff run` on both
configurations). Every converter bench simulates the reservoir core from its extracted layout (Magic's
extraction with parallel fingers merged) and every other block from its schematic, with SKY130's models; the
model's figures come from the Python model with its parameters from block simulations at the same corner; the
logic figures come from Icarus and the OpenROAD flow. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V,
-20 C, cap high), ss_hot (ss, 1.7 V, 85 C, cap high) and ff_hot (ff, 1.9 V, 85 C, cap low). Both the dc bench
and the reservoir bench solve the trim from test-mode codes first, as production test does. The datasheet's
electrical characteristics table holds every row with its least, typical and greatest value.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| SNDR, 756 mV rms near Nyquist, lowest of 100 mismatch draws (dB) | 57 | 60.31 | 60.42 | 60.24 | 60.16 | model |
| Peak INL, untrimmed, mean + 3 sigma of 1000 draws (LSB) | 1 | 0.164 | 0.152 | 0.152 | 0.177 | model |
| Peak DNL, untrimmed, mean + 3 sigma of 1000 draws (LSB) | 0.7 | 0.160 | 0.148 | 0.148 | 0.177 | model |
| Model against transistors, eight dc codes (LSB) | 1 | 1 | 1 | 1 | 1 | dc bench and model |
| DC error after offset and gain fit, eight inputs (LSB) | 2 | 0.44 | 0.86 | 0.49 | 1.07 | dc bench, extracted reservoir |
| DC error, 3 mismatch samples at tt (LSB) | 2 | 0.49 to 0.87 | | | | dc bench, extracted reservoir |
| Full scale, differential peak (V) | 1.20 to 1.25 | 1.2148 | 1.2195 | 1.2174 | 1.2030 | dc bench, extracted reservoir |
| Charge from vref, spread over ten inputs, no device bypass (fC) | 37 | 27.9 | 32.1 | 29.2 | 19.3 | dc bench, extracted reservoir |
| Trim solved by test mode, dc bench | | 3 | 6 | 5 | 0 | dc bench, extracted reservoir |
| Reservoir spread after trim, after the MSB switch (LSB) | 0.5 | 0.216 | 0.256 | 0.256 | 0.273 | reservoir bench, extracted reservoir |
| Reservoir spread, 5 mismatch samples a corner (LSB) | 0.5 | 0.216 to 0.264 | 0.223 to 0.266 | 0.286 to 0.319 | 0.249 to 0.285 | reservoir bench, extracted reservoir |
| Reservoir spread at trim 4, stretch (LSB) | 0.25 | 0.216 | 0.470 | 0.256 | 0.669 | reservoir bench, extracted reservoir |
| Coarse over main threshold, less one (%) | 0.5 | 0.12 | 0.17 | 0.19 | 0.24 | coarse bench, schematic |
| Coarse less main offset, 3 sigma of 30 samples (mV) | ±16.1 | -10.1 to 9.4 | | | -13.9 to 12.7 | offset bench, schematic |
| Slowest decision on 0.5 LSB (ns) | 8.0 | 2.43 | 7.41 | 2.88 | 1.61 | decision bench, schematic |
| Main comparator noise (mV rms) | 0.45 | 0.145 | 0.118 | 0.167 | 0.178 | noise bench, schematic (.noise estimate) |
| Bootstrap's largest terminal-to-terminal voltage (V) | 1.8 | 1.867 | 1.783 | 1.768 | 1.983 | sampler bench, schematic (see below) |
| Test-mode reading error, block (mV) | 0.234 | 0.163 | 0.189 | 0.181 | 0.137 | test_read bench, extracted reservoir |
| Park droop over 4096 cycles (mV) | 0.234 | 0.014 | 0.011 | 0.497 | 0.533 | test_read bench, extracted reservoir (see below) |
| Test-mode reading error, whole converter, 16 codes (mV) | 0.234 | 0.143 | | | | test_read_converter bench, extracted reservoir |
| First conversion after a ramp of vdd and vref from zero, an idle or a reset, against back to back (codes) | 1 | 0 | 0 | 1 | 0 | powerup bench, extracted reservoir, signoff sim on 5b0f760 |
| Boosted gate after an idle of 1 ms, against back to back (%) | at least 98 | 100.00 | 100.00 | 100.00 | 100.01 | sampler_idle bench, schematic, signoff sim on 5b0f760 |
| Power at 2 MS/s, vdd and vref (uW) | 250 | 199.9 (194.5 + 5.5) | | | | power bench, extracted reservoir, logic as the kit's extracted cells with wire loads, CI run of 5d2e153 |
| Logic transistors without junctions, logic nets without a wire load | 0, 0 | 0, 0 | | | | power bench, CI run of 5d2e153 |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | Icarus |
| Routing violations, worst setup and hold slack (ns) | 0, 0, 0 | 0, 0.375, 0.117 | | | | OpenROAD flow at slow and fast corners, CI run of 5d2e153 |

The reservoir core's own configuration passed: zero DRC errors in KLayout and Magic, an LVS match and a
hand-over residue within 0.2 mV at every corner (settle bench on the extracted netlist), with its planted layout
fault caught by LVS. The three planted faults of the converter's configuration (code rounding in the logic, a
fixed coarse threshold, a miscounted MSB unit that the model's DNL catches) were caught.

The converter's configuration ends SIGNOFF OPEN: what fails is on the pending list. The park droop misses at
85 C on the extracted netlist, where Magic gives the whole diffusion of vres and its gate edges to one finger of
the injection dummy and the device model takes them as field sidewall; the schematic gives 0.043 mV at ff_hot
(runs/attempts/test_park_droop.md), and the row stands open with a 'tool:' reason. The bootstrapped sampler
keeps every device within 0.07 to 0.08 V of its supply, but several of its terminal pairs sit at the full supply
while it holds, so the 1.8 V rating is missed at tt by 67 mV and cannot be met at ff_hot's 1.9 V; three recorded
attempts (runs/attempts/sampler_gate_stress.md) leave the row open with its best figures. The crossed
corners of the specification's ranges were run outside CI (`make crossings`, runs/crossings/results.md), and
what failed there is listed in `signoff/pending` as well. The run ended green (SIGNOFF PASS for the reservoir
core, SIGNOFF OPEN for the converter, 257 unit tests passed) in 43 minutes; its bench runs summed 303
CPU-minutes and spanned 40.3 minutes on 8 cores. The reservoir bench took 144 CPU-minutes, the dc bench 61, and
the power bench's three simulations ran from 24.9 to 40.3 minutes. The dc bench integrates the charge from vref
without device bypass, which had frozen its small currents and moved the spread by 21 fC at one crossed corner.

The run of `.ci/run` on a clean clone of 5d2e153, which gave the power and flow rows, ended the same way (303
unit tests passed) in 88 minutes. Its bench runs summed 583 CPU-minutes and spanned 82.8 minutes, and the power
bench, whose three simulations take 99 CPU-minutes with the kit cells' extracted views, ran from 43.7 to 82.8
minutes and ended the run.

![codes against input for a ramp at tt](doc/ramp_tt.png)

The plot is written by `make demo` (transistors at tt with the extracted reservoir, logic in Icarus, 16
conversions of a slow ramp at the middle trim); with the circuits of commit b8f97ee its largest error after an
offset and gain fit was 0.63 LSB, with an LSB of 2.374 mV.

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
crossed corners outside CI; `make convergence` reruns the first-conversion and idle benches under tighter
simulator settings and records runs/convergence/results.md; `make convergence-power` does the same for the
power bench with device bypass off (runs/convergence/power.md); `make flow` runs the place-and-route flow of the
logic alone and writes its GDS and abstract LEF to `build/flow/views/`; and `make datasheet` redraws the
datasheet's curves and its electrical characteristics table from the run folders of the last `make signoff`.

## Tools

The project needs ngspice with its XSPICE code models and Icarus (d_cosim), Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts, Magic (the kit cells' extracted views, and through `signoff`), KLayout (through
`signoff`), SKY130 under `$PDK_ROOT`, Python 3 with numpy, matplotlib, pytest and gdstk, and `signoff`, the
sign-off command of this workplace, which runs the benches at every corner and mismatch sample and holds each
figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
