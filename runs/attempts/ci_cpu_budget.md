# ci-cpu-budget

Item of the pending list: `.ci/run` on 8 cores should take under 75 minutes of wall time, with the bench runs
near 240 CPU-minutes. signoff queues every (bench, point) of the rows in their order, the specification's rows
first, so the power bench starts only once every reservoir and dc run has started.

## Attempt 1

The extracted reservoir was simulated with its parallel fingers and MIM units merged (a test-mode run went from
207 to 133 CPU-seconds), and a mismatch sample of the reservoir bench solved its trim from seven codes before
the 16 codes at the solved trim. The power bench ran four conversions as two simulations side by side. `.ci/run`
on a clean clone of c83303d: 87 minutes, bench runs 564 CPU-minutes spanning 83.3 minutes, with `make demo`
beside it for its last 20 minutes. The reservoir bench took 316 CPU-minutes, and the power bench started at
48.8 minutes and ended the run alone at 83.3 minutes.

## Attempt 2

Four power simulations of one conversion each, side by side, held 4.8 GB each and ran the machine out of
memory with the dc runs beside them (`.ci/run` on a clean clone of 5a2152c, power row without a figure).

## Attempt 3

The reservoir bench's corner runs stop every test-mode code at the end of c8, after the MSB switch, where
spread_lsb is read (the spread at the end of c17 is no longer simulated). The power bench runs three
simulations of one conversion each side by side, 14.4 GB together (151.8 uW at tt, 2416 CPU-seconds, about 19
minutes of wall time, signoff sim power at tt). A trim solved from three codes instead of five would have saved
two conversions in every mismatch sample and dc run, but chose trim 7 at ss_cold, where the charge from vref then
spread by 50.6 fC against 37 fC, so it was not kept.

`.ci/run` on a clean clone of b8f97ee, which also added the model bench (4.9 CPU-minutes), the model's block
simulations in the dc bench and the sampler bench (5.7 CPU-minutes): 51 minutes, bench runs 351 CPU-minutes
spanning 47.2 minutes on 8 cores. The reservoir bench took 183 CPU-minutes (corners 297 to 653 CPU-seconds,
mismatch samples 383 to 480), the dc bench 57, the power bench 45 and the whole-converter test read 27. The
power bench ran from 29.8 to 47.2 minutes and ended the run. The wall time is within 75 minutes; the CPU sum is
still over the 240 CPU-minutes aimed at, and the mismatch samples of the reservoir bench are most of it.

## Record after the third attempt

`.ci/run` on a clean clone of 0111740, with the dc bench and the conversion runs integrating the charge from vref
without device bypass (about a third more CPU a dc run): 43 minutes, bench runs 303.1 CPU-minutes spanning 40.3
minutes on 8 cores. The reservoir bench took 144 CPU-minutes, the dc bench 61, the power bench 39 (from 24.9 to
40.3 minutes) and the whole-converter test read 22. A whole-converter run spends about 3 s reading its netlist
with the kit's start-up settings, so the sum is set by the transient itself. No fourth attempt was made.

## Record of 5d2e153

`.ci/run` on a clean clone of 5d2e153, after the first-conversion and idle benches and with the power bench
taking every kit cell from its extracted layout and a wire load on every net of the logic: 88 minutes, bench runs
583 CPU-minutes spanning 82.8 minutes on 8 cores. The reservoir bench took 271 CPU-minutes, the power bench 99
(39 with the kit's plain cells), the dc bench 82, the whole-converter test read 37 and the first-conversion
bench 32. The power bench started at 43.7 minutes and ended the run alone at 82.8. No attempt was made on this
run.
