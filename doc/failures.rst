Design failures
===============

Each failure met during design is kept here with its cause and its fix.

Follow halves never grounded
----------------------------

The first run of cdac_main alone (tt, ideal top-plate switches) sampled a 0.2 V differential input as 0.200 V
at the top plates instead of 0.176 V, so the four following halves a side were not taking the input out of the
sampled charge. The ground gate of the follow cell was a node named ``gnd``, which ngspice treats as the global
ground, so the ground switch never closed. The node was renamed and the sampled value became 0.1757 V, the
0.2 V (C_T - 64 C_u) / C_T that the array gives.

Converter too slow to simulate
------------------------------

The first converter, with a NAND/NOR break-before-make core of 12 transistors behind every pair of half
capacitors, had about 1,330 MOSFETs. With behavioural stand-ins for the comparators and the sampler, 40 clock
cycles took 165 s of CPU at tt (70 s of that in netlist expansion), which put the reservoir bench's 24 runs far
beyond the CI budget of 240 CPU-minutes. Each switch pair is now an inverter from its rail (vres or vref, about
1.17 V) behind two kit inverters. With the pfet body on vdd, the pfet conducts only for gate voltages below
about 0.42 V and the nfet only above about 0.45 V at tt, so the pair breaks before it makes without a core. The
same 40 cycles then took 43 s.

Wrong fine decisions from comparator kickback
---------------------------------------------

In the first whole-converter run (dc bench, tt), 2.2 LSB of error remained after the fit, and a run that saved the
top plates showed fine decisions of 1 for residues down to -11 mV. At the start of each evaluation the main
comparator kicked topp by about 50 mV and topn by about 25 mV, a 24 mV differential transient during the
decision. The bottom plates of halves on vres or vref hung on 1 um pfet switches (about 4 kohm) and those on
ground on 0.42 um nfet switches (about 0.9 kohm), so for the kick the top plate with more halves up looked
smaller. The pfet switches are now 5 um in the main array and 8 um in the coarse array (the coarse nfets 0.84 um),
which makes both switches of a pair about 0.9 kohm (0.5 kohm in the coarse array). The kick difference fell to
1 to 3 mV, no fine decision was wrong in the runs that were checked, and the dc error at tt fell to 1.57 LSB.

MSB steps bent by the comparator's input capacitance
----------------------------------------------------

The 1.57 LSB left at tt has an S-shaped pattern over the input. Sampler, main array and comparator were run
alone for the eight dc inputs with the coarse code forced (tt). The sampled values lie within 0.6 mV of a line,
and the MSB step (sampled value minus the residue at c10) lies within 0.02 mV of a line without the comparator
but within 4.8 mV with it, because the gate capacitance of the 52 um input pair changes by tens of femtofarads
while the top plates move from the sampled input to the common mode. Series switches that joined the pair to the
top plates only during the fine search were tried and made the error worse (4.6 LSB), because the isolated gates
kept a charge that depends on the previous decisions, and they were taken out. Switches that also short the two
inputs together between joins removed the error (see the coarse thresholds below).

Reservoir switch injection and leakage
--------------------------------------

The 400 um vref switch left up to 10.9 mV on vres when it opened at c4 (ff_hot). A dummy pfet of 65% of its
width, turned on one gate delay after the switch turns off, brings the step within 0.7 mV at every corner. Park
droop at ff_hot was 0.65 mV with isolated-finger junction estimates and 0.04 mV with folded shared-strip ones,
which the layout must confirm. A single ground switch leaked about 7 pA per joined bank bit at ff_hot, so it is
two stacked devices. With its body on vss the test follower had a gain of 0.83, a 6.8 mV error on a 40 mV drop,
so its body is tied to its source in a deep n-well.

Comparator speed and offset at the corners
------------------------------------------

A 20/0.7 um pair did not decide within the half cycle at ss_cold with a 0.65 V input common mode, because the
pfet threshold of about 0.95 V left it in weak inversion. The same area at L 0.3 um is faster. Low-threshold
cross-coupled pfets raised the offset to 8 mV sigma and an L 0.2 um pair raised it from about 2.2 to 3.0 to
3.9 mV, so both were dropped. The main offset is still 2.8 mV sigma at tt and 3.8 mV at ff_hot against 2.5 mV.

Gate-level logic too slow to expand
-----------------------------------

The first gate-level run of the synthesised logic spent over 15 minutes and 5 GB expanding the kit's model
cards for each transistor. ngspice needs ``set ngbehavior=hsa`` and ``set ng_nomodcheck``, which the sign-off
tool's start-up file already sets. Computing C_aux with arithmetic cost 765 cells; a constant table over the
coarse code and the trim brought the logic to 632 cells.

Gate-level logic lost cycles in the power bench
-----------------------------------------------

The first runs of the power bench, with the synthesised logic as kit cells, had conversions of 20 to 22 cycles
instead of 18 at tt, and 14 cycles with the codes stuck when a clkbuf_4 was put in front of the logic, so the
bench printed no power. The fixture's clock inverter drives about 100 flip-flop clock pins with a 1.1 ns edge
and the netlist has no clock tree or hold repair, so register races were suspected. The deck was also corrected
to take its window from trk and the clock instead of an assumed first edge. In the CI run of the corrected deck
the four measured conversions took 18 cycles each (a 2,000 ns window), the codes were 143, 389, 634 and 880 for
-0.9, -0.3, 0.3 and 0.9 V, and the bench gave 133.9 uW. With the logic synthesised again from the refilled
tables, the fourth conversion took 17 cycles and two codes were 32 and 11 LSB off. The same netlist passed the
logic's self-checking bench in Icarus with the kit's Verilog models (1,188 conversions, no failure), and the
logic alone in ngspice counted correctly, so the netlist was not at fault. A clkbuf_8 on each clock net, as
the flow's clock tree would give, sharpened the clock at the flip-flops to 0.2 to 0.3 ns, but a run that saved
the sequencer's state showed bit 0 of the cycle count set on a falling clock edge, with only five time points
in the 1.3 ns around that edge. The power bench now integrates by Gear; trtol=1 did not finish within the
bench's 60 minutes.

First conversion of a reservoir run reads high
----------------------------------------------

In the first CI run of the reservoir bench, the check on the chosen trim (code 0 against code 7 at that trim)
missed the prediction by 0.6 to 0.8 LSB at ss_cold and ff_hot. At ss_cold the first of two code-7 conversions
read 1.24 mV above the second, and in the search run code 0 was the first conversion, so its level, the drop per
C_aux unit fitted from it (38 uV against the 103 uV of code 15) and the C_aux table filled the same way all
carried that error. Every run of the bench and of the table filling now starts with one code-7 conversion that
is left out, and the table was filled again. The cause of the higher first reading after start-up was not
found.

Coarse thresholds inside the main ones
--------------------------------------

The first run of the coarse-threshold bench found the coarse thresholds 3.9% (ss_cold) and 5.3% (ff_hot) inside
the main array's, 18 and 24 LSB at 448 LSB, beyond the ±16 LSB of redundancy. A dc run at ff_hot with inputs
between the two thresholds coded 1.02 V as 944, the bottom of the redundant range of coarse code 15, where 941
was due. The dc bench had missed it, because its input near the outer threshold lay 20 mV (ss_cold) and 71 mV
(ff_hot) above the coarse threshold. The coarse comparator's input pair was 24 um against the main pair's 52 um,
so its gate load was 46% of the main one on an array a quarter as large. The coarse comparator is now the main
one scaled by a quarter (13 um pair, 8.0 fF in reset against 32.3 fF), which left 0.96% and 0.85%. Most of that
came from vres drooping by 6 to 8 mV during the coarse search, while the main segment's weight is set by vref
after the hand-over, so the fixed coarse capacitance is one unit short of a quarter of the main top plate. The
ratio error is then 0.14% at ss_cold, 0.09% at tt and 0.13% at ff_hot (coarse bench, signoff sim, schematic).
The dc bench's three inputs near coarse thresholds were then placed 1 mV beyond the thresholds measured at tt.

With those inputs the dc bench gave 2.15 LSB at ff_hot (at 0.622 V), 1.82 at tt, 1.80 at ss_hot and 1.00 at
ss_cold, so the S-shaped error of the comparator's gate charge (see above) broke the row at ff_hot. Halving both
pairs (26 and 6.5 um) gave 1.83, 1.36, 0.92 and 1.73 LSB, so the error at tt did not fall. Each comparator is
now joined to its top plates through a transmission gate only while it decides (the coarse one in c4 to c7,
the main one in c10 to c16), and its inputs are shorted together otherwise, so the gates never follow the top
plates through their swing. The dc error then fell to 0.39 LSB at tt and 0.52 LSB at ff_hot, and the pairs went back to
52 and 13 um. The comparators' input capacitance no longer sets either threshold, so the coarse ratio error
became -0.39% at ss_cold and -0.18% to -0.47% at ff_hot with 19 fixed units, and +0.48% and +0.38% to +0.65%
with 18 (coarse bench, signoff sim, schematic); 19 were kept. Full scale grew to about ±1.30 V, so the thresholds
moved out by 25 to 50 mV, away from the dc bench's inputs and beyond the coarse bench's inputs at ±448 LSB,
whose zero crossings are now found by extending the fitted line.

CI over its CPU budget
----------------------

The CI run of the first cut summed 354 CPU-minutes of bench runs against the budget of 240, and most of a run's
time went into evaluating the transistor models (107 of 139 s in a short dc run). Two things cut it. KLU takes
about two thirds of the time of ngspice's default solver here. The XSPICE bridges of the logic also make ngspice
cut the truncation tolerance trtol from 7 to 1 for the whole circuit, which doubles the number of time points of
the analog part. The option xtrtol=7 sets it back, and a dc run at tt then took 338 s of CPU against 902 s
before, with the same codes and fit. The reservoir bench at ss_hot took 749 s against 1,944 s, and its figures
moved by 0.012 LSB (spread after trim) and 0.03 LSB (spread at the end of c17), with the same trim. Letting
ngspice bypass devices whose terminals have not moved (bypass=1) took the dc run at tt from 376 to 269 s with
the same codes, a hand-over residue 1 uV apart and a charge spread 2 fC apart. The table filling and the demo
take the same options from the sign-off configuration. The CI run of the joined comparators still summed
275.9 CPU-minutes, 180 of them in the 24 reservoir runs and 40 in the power bench, which now integrates by Gear.
Bypass also let the parked reservoir of the test-read bench drift by up to 1.05 mV over the park (ss_cold), so
that deck turns it off.

Planted fault that gave no figure
---------------------------------

The first planted circuit fault put the gates of the comparator join's nfet switches on vdd. Between joins
the equaliser then shorted the two top plates, the coarse bench found no zero crossing within its inputs, and
the sign-off tool counted the fault as not caught, because the row went from met to unmeasured rather than to
missed. The planted fault now restores a whole quarter of fixed coarse capacitance, which moves the ratio
error to 1.24% (ss_cold) and 1.29% (ff_hot) against the limit of 0.5% (coarse bench on a patched copy,
signoff sim, schematic).


Reservoir charge taken in the wrong conversion
----------------------------------------------

The dc bench took the charge from vref between the starts of two tracks. The arrays' return and C_reset of one
conversion are refilled from vref in the track of the next one, so each window held the reset of the conversion
before it and the figure mixed two inputs. The charge window now runs from c2 of a conversion to c2 of the next,
when the refill has settled, so each conversion carries its own hand-over, fine search, return and reset.

C_reset decoder filled from the test mode
-----------------------------------------

The C_reset decoder was filled from the end of c17 in test mode, where the top plates are shorted in track and
the fine search runs to its end stop for every code but 7 and 8. In ordinary conversions the MSB halves on vref
draw 32 C_u (15 - 2 B1) r0 / 2 during the fine search, which the test mode never shows, and the charge per
conversion spread by 79 fC (CI run of the first cut, tt). The decoder now reads B1 and the first three fine
decisions and is filled from ordinary conversions at three residues in every coarse window, with the charge taken
as linear in the residue (largest misfit 0.8 fC). The spread over the ten dc inputs fell to 21.7 fC on the
schematic and 25.8 fC on the extracted reservoir (dc bench, signoff sim, tt).

Tables filled on the schematic, simulated on the layout
-------------------------------------------------------

Once the converter's benches simulated the extracted reservoir, the tables filled on the schematic left a
reservoir spread of 1.51 LSB at tt with the trim at the end of its range, and a spread of the charge from vref of
125 fC (signoff sim, tt). Every bank unit carries about 0.35 fF of wiring on its switched plate, so C_aux was 15%
heavier than the schematic, and every bit carries about 2 fF more that does not scale with it, so the small bits
are far from binary (bit 0 of C_aux moves vres by 216 uV against 99 uV a unit of bit 8). The table fill now runs
on the extracted netlist and measures the weight of every bit of both banks, and each entry is the code whose
bits come nearest to the charge or drop it must make up.

Met4 over the C_ref plates
--------------------------

Magic takes met4 over a MIM top plate as coupling to the bottom plate, and a first C_ref covered in met4 put
1.45 pF of wiring on vres. Each plate row now has one met4 line over a row of via3 along its middle, with two
risers joining the rows, and the wiring on vres fell to 330 fF. An earlier version stopped the risers short of the
first plate row, which left all 40 top plates off vres; LVS reported that vres lacked a capacitor top plate.

Coupling between bank columns
-----------------------------

Strips that ran in the gaps between bank columns coupled neighbouring columns of different bits (aux4 to aux5
3.6 fF, aux5 to aux6 4.1 fF). The strips now run over their own units, and a dummy column stands wherever two full
columns of different bits would meet, which brought those couplings to 0.9 and 1.7 fF. The first placement of the
bank switches also left 0.1 um between one switch's gate input and the next switch's grounded input on met2 and
met3; the switches are spaced further apart and the script refuses two that overlap.

Comparator offset through a narrow join
---------------------------------------

The first offset bench with the joins in place gave a main comparator offset of 11.7 mV sigma at tt (11.5 mV at
ff_hot). The 1 um series nfet of the join, about 3 kohm, left the gates of the 52 um pair nearly floating while it
integrated, so the pair's own kickback, which differs from sample to sample, set the decision. This is the likely
source of the converter offsets of several LSB in the dc mismatch samples of the first cut. Series nfets of 4 um
brought the offset to 2.0 mV sigma. Their extra 2.6 fF on each coarse top plate moved the coarse thresholds 0.76
to 1.05% inward, and the fixed coarse capacitance went from 19 to 18 units.

Comparator thresholds set by the solver
---------------------------------------

At ngspice's default tolerances one coarse threshold moved by 11.7, 6.7, 4.5 and 3.0 mV as the largest time step
went from 0.2 to 0.01 ns. With reltol=1e-4 it settled within 0.3 mV, so the offset and decision benches run at
reltol=1e-4. The whole-converter benches keep the default tolerances for their CPU time, so a decision within a
few millivolts of a threshold there can be set by the solver.

Floating comparator gates at the start of a run
-----------------------------------------------

In the first offset and decision runs the equalised gates started at about 0.9 V, where leakage holds them at the
operating point. That raised the common mode of the smaller coarse top plates and slowed the coarse decision at
ss_cold to 11.2 ns. The benches now join once before the measured join, as every conversion after the first does.
Grounding the gates between joins was tried and dropped: it took the ss_cold decision to 6.1 ns, but the leakage
of the off ground switches at ff_hot spread the offsets to 12.9 and 15.6 mV sigma.

Coarse decision slow at ss_cold
-------------------------------

A coarse comparator as large as the main one decides a 0.5 LSB input in 7.41 ns at ss_cold against the main
one's 5.17 ns, because its kickback lifts the common mode of the smaller coarse top plates where the pmos pair has
little overdrive. A half-size copy took 5.6 ns but had more offset. The full size was kept, since the decision still
lands well inside the low half of the clock, and the flow's input delay on the comparator outputs was raised to
8.5 ns.

Extracted fingers slowed every converter bench
----------------------------------------------

Once the converter's benches simulated the extracted reservoir, a test-mode run took about 110 CPU-seconds a
microsecond at tt, and the reservoir bench of one corner 33 CPU-minutes. Magic writes every finger of the vref
switch, its dummy and the bank switches, and every MIM unit, as an instance of its own (1470 in all), and each
instance of a kit transistor expands into its own copy of the device's model bins. The configurations now simulate
the extracted netlist with parallel fingers and units merged into one instance each (`make extract`), which took
a five-conversion run from 207 to 133 CPU-seconds.

Reservoir spread at the end of c17
----------------------------------

With the C_reset decoder filled for the charge of ordinary conversions, the reservoir bench's spread at the end
of c17 in test mode reached 1.23 LSB at tt against 0.21 LSB at the end of c8 (signoff sim reservoir, tt,
extracted reservoir). The bench had reported the larger of the two since the second review, when C_reset was
read by B1 alone and c17 was the only place a wrong decoder showed. The decoder now reads the first three fine
decisions as well and evens out the charge drawn from vref over a whole conversion, not V(vres) at c17, and that
charge is a row of its own on the dc bench at every corner (vref_charge_spread). spread_lsb is now the spread
after the MSB switch that the specification's row names. The spread at the end of c17 was printed beside it
until CI ran past its wall time, and is no longer simulated.

Charge from vref bowed over the coarse code at the corners
----------------------------------------------------------

At the middle trim the charge per conversion from vref spread by 41.3 fC at ss_cold, 39.9 fC at ss_hot and
53.6 fC at ff_hot against 37 fC, with the ends of the range against the middle and opposite in sign at ss and ff
(dc bench, extracted reservoir). The C_aux gain that the trim corrects at each corner sets the hand-over charge
as it sets the reservoir voltage. A part is trimmed in production test before it converts, so the dc bench now
solves the trim from test-mode codes first (the reservoir bench's solving run) and converts at that trim, which
gave 27.5 fC at tt (trim 3) and 19.3 fC at ff_hot (trim 0).

Power runs out of memory
------------------------

Four power simulations side by side, one input each, to shorten the tail of CI, held about 4.8 GB each, because
every transistor of the logic's kit cells carries its own copy of the device's model bins. With the dc runs
beside them they ran the 24 GB machine out of memory, and the kernel stopped one of them, so the power row had no
figure. The power bench went back to two simulations of two inputs each.

Overstress in the bootstrapped switch
-------------------------------------

The crossed-corner run of the sampler bench put up to 2.17 V between two nodes of the bootstrap at 1.9 V and
2.04 V at ff_hot, against the kit's 1.8 V rating. The bench then watched seven pairs on the p side only. Once it
watched every terminal pair of every bootstrap device on both sides, the first circuit reached 2.29 V at tt,
2.20 V at ss_cold, 2.17 V at ss_hot and 2.39 V at ff_hot (signoff sim, schematic). Three causes were found. The
gate rose in 0.4 ns from the boost capacitor while the bottom plate floated, which pulled the bottom plate and pgate
0.45 V below ground and put 2.3 V across xmstart and xmrelease. At the track edge the channel charge of xmoff
took the idle gate 70 mV below ground and that of xmrelease lifted pgate 0.14 V above vdd. At the hold edge
with the input at 1.2 V, xmoff pulled the source of xmshield down before the gate followed, and xmshield saw
2.1 V from drain to source (stress run of the bench, ss_cold).

The gate now rises in 1 to 2.2 ns through a 0.5 um xmtop, and xmground holds the bottom plate until xminput
conducts, through three kit delay cells that act on the track edge only. Dummy switches take up the channel
charge of xmoff and xmrelease, a small plate steadies pgate, and xmshield is a 12 um low-threshold device. The
boost capacitor grew from 265 to 345 fF to keep the gate 1.6 V over the input at tt. With the same bench the
figure fell to 1.867 V at tt, 1.783 V at ss_cold, 1.768 V at ss_hot and 1.983 V at ff_hot, and distortion stayed
between -83 and -95 dBc (signoff sim, schematic). At tt and ff_hot the figure cannot fall to 1.8 V, because the
idle gate sits at ground and the bench's own pair from gate to vdd equals the supply. What remains above the
supply, 67 mV at tt and 83 mV at ff_hot, comes from the kicks of the track logic on pgate and the bottom plate.
Weaker track drivers, a wider xmground, a larger pgate plate and loads on the control nodes then moved the peak
from one pair to another and lowered none of them at tt (1.866 to 1.909 V, stress run of the bench on copies of
the sampler), because every rail-driven control edge passes its rail by 50 to 70 mV.

The bench integrates by Gear. The trapezoidal rule rang by about 40 mV from one time point to the next on the
switch nodes after each logic edge, and moved the main distortion at tt by 6 to 14 dB in either direction
against Gear on the same circuit. Gear gave the same distortion within 0.4 dB on a quarter of the time step.
The edge peaks last about 0.1 ns, so the bench adds a 1.15 us run of full-scale steps on a 10 ps time step. The
kit's sky130_fd_sc_hd__dlygate4sd3_1 was tried first as the delay and failed ngspice's model check at ss, where
its 0.42/0.5 um hvt pfet draws negative Dsub and Pclm.

Trim solved from three codes
----------------------------

Solving the trim from coarse codes 0, 7 and 15 at the middle trim, with 0 and 15 at trim 0, would have saved two
conversions in every mismatch sample and every dc run. At ss_cold it chose trim 7, where five codes had chosen 6,
and the charge from vref then spread by 50.6 fC against 37 fC (signoff sim dc at ss_cold, extracted reservoir,
with an intermediate version of the bootstrap repairs). The line through three codes misses the bend of the reservoir voltage over
the coarse code that decides between neighbouring trims, so the solve stays with five codes at the middle trim.

Power bench ended CI alone
--------------------------

signoff queues the runs of every row in the rows' order, the specification's rows first, so the power bench
started only once every reservoir and dc run had started, at 48.8 minutes, and its two simulations of two
conversions each ended CI alone at 83.3 minutes (`.ci/run` on a clean clone of c83303d, 87 minutes). Its runs
now convert one input each, three side by side within the machine's memory, and the reservoir bench's corner
runs stop every test-mode code after the MSB switch instead of running it to the end of c17. `.ci/run` on a clean
clone of b8f97ee took 51 minutes, with the power bench from 29.8 to 47.2 minutes.

Model sampler on the trapezoidal rule
-------------------------------------

The model's sampler deck integrated by the trapezoidal rule, which the sampler bench had already dropped because
it rang on the bootstrap's switch nodes. The harmonics that the model draws its distortion from were therefore
uncertain by 6 to 14 dB. With Gear on the same 0.5 ns step the sampler's THD at tt moved from -95.2 to -89.0
dBc and the model's SNDR from 60.33 to 60.31 dB (signoff sim model at tt, the model from its block simulations).
Gear on a 0.1 ns step gave -89.3 dBc, so the deck keeps its step.

Operating point with the logic at mid-supply
--------------------------------------------

At ff, -20 C, 1.7 V with passives low, the dc bench's model difference was 27 codes (make crossings on 4d85e97),
against one code at every other crossing. The model's top-plate deck measures the arrays by an AC analysis at
its operating point, and with device bypass on (the configuration's option for every deck) that operating point
converged through gmin stepping with the control inverters of the arrays at 0.8 to 0.9 V. The bottom plates of
29 units' worth of capacitance then floated, the main top plates measured 1017 fF instead of 1074 fF, and the
model's full scale came out at 1.277 V against 1.207 V from the transistors. The decks that measure at an
operating point (the model's top plates, comparator noise and the reservoir banks) now turn device bypass off,
and the model's block simulations rerun in the same run folder give a difference of one code there. At tt the
change moved the model's noise estimate by 0.03 uV and no converter figure beyond the fourth digit (signoff sim
model at tt).

Coarse comparator slow at low supply and cold
---------------------------------------------

At ss, -20 C and 1.7 V with passives low, the coarse comparator takes 13.6 ns on 0.5 LSB against 5.5 ns for the
main one, and the coarse threshold ratio is off by 0.65% (make crossings on 4d85e97). The coarse pair's well sits
on the tail and swings with it at every evaluation, which lifts the four times smaller coarse top plates by 0.1 V,
where the pmos pair has little overdrive. The join's series switches, of the same size on both joins, give the
coarse plates a non-MIM share of 3.1% against 2.1% on the main ones, and the missing fixed unit makes up for it
only at typical cap.

A mend moved the coarse pair's well to vdd, narrowed the coarse join's series switches from 4 to 1.25 um and put
the fixed coarse part back at 19 units. It gave 6.8 ns and 0.22% at the worst crossing and met every comparator
row at the locked corners (runs/crossings/comparators.md, make crossings of the decision and coarse benches on
4b94055, and the CI run of 487a97b). With the C_aux table and the C_reset decoder refilled on it (make tables), the charge from vref spread
by 43.5 fC at tt and 56.4 fC at ss_hot (CI run of 487a97b), and with the earlier tables by 38.0 fC at ss_cold and
40.5 fC at ss_hot (signoff sim dc at every corner), against 37 fC. The refilled tables moved the trim that test
mode solves at tt from 3 to 2. The mend was withdrawn, so the circuit and its tables are those of 4d85e97, and
the two crossings stay open until the charge spread is held with it.

Charge from vref under device bypass
------------------------------------

At ff, -20 C, 1.7 V with passives low the dc bench gave a charge spread of 40.9 fC against 37 fC (make crossings
on 4d85e97). With device bypass turned off and nothing else changed, the same run gave 19.7 fC and the same
codes (signoff sim dc at that crossing), so bypass had frozen the small currents of the integrated charge. At tt
the spread went from 27.1 to 27.9 fC (signoff sim dc at tt). The dc deck and the conversion runs of the table filling and the demo, which integrate the
charge from vref, now turn bypass off, at about a third more CPU time a run. The reservoir bench, the whole
converter's test read and the power bench keep it.

First conversions through a faded sampling switch
-------------------------------------------------

The control held trk high through reset and whenever start was low, and the bootstrapped switch refills its
boost capacitor only in hold. After power-up the first track therefore ran with an uncharged capacitor, and in a
long idle a charged one leaked away. With vdd and vref ramped up from zero in 10 ns (no initial condition) and
+0.3 V converted back to back at the middle trim, the first code was 623 against 638 at tt and 511 against 637 at
ss_cold, and after a 1 us ramp 628 at tt (powerup bench on the control of b6e3456, extracted reservoir,
schematic blocks, logic from the RTL). After an idle of 1 ms in track the boosted gate stood 1.44, 1.05 and 0.69 V over a 1.2 V input at tt,
ss_hot and ff_hot, against 1.52 to 1.56 V back to back (sampler_idle bench on the same control, schematic). No bench had seen it,
because each one started from an operating point a few cycles after reset and converted back to back. The
control now resets and idles in hold, with the reservoir on vref, and tracks only in cycles 0 to 3 of a
conversion. The first conversions after the ramps, after an idle and after a reset then gave the back-to-back
code at every corner, with one code less after the reset at ss_hot, where the input lies on a code transition
that other simulator settings move (make convergence), and the boosted gate after 1 ms of idle stood within 0.01%
of its back-to-back level (signoff sim on 5b0f760).

Logic power without junctions, wiring or clock gates
----------------------------------------------------

The power bench gave 152.0 uW at tt (146.6 uW on vdd and 5.4 uW on vref, CI run of 0111740) with the logic as the
kit's plain cell netlists, whose transistors carry no junction areas or perimeters and no wiring, and with no wire
load on the synthesised netlist. sar_control had 105 flip-flops, and every one of them was clocked in every cycle
at 36 MHz.

The bench now takes every kit cell of the converter from the kit's cell layouts as extracted by Magic, and each
net of the logic carries the wire length that the cell library's default wire-load table gives for its fanout, at
the flow's capacitance per um of met1 for signals and of met3 for clocks. Two rows count the logic's transistors
without junctions and its nets without a wire load. In a first version the views came after the block netlists,
which carry the kit's plain cells for their own gates. ngspice keeps the first definition of a subcircuit, so the
blocks' ten kit cells stayed plain, among them the three that the logic also uses (buf_1, nand2_1 and nor2_1),
while the count read the views alone and gave zero. The views now come first, and the count takes each cell's
first definition as ngspice does. On the logic of 10f87a3 this bench gave 318.9 uW (313.4 + 5.5, codes 132, 512
and 891, signoff sim power at tt, schematic blocks, extracted reservoir).

The mend puts the registers behind five of the kit's integrated clock gates, one for each group that changes in
the same cycles: the coarse decisions, the MSB segment with the aux code, the fine decisions, the code with the
reset decoder, and the park counter. Their enables come from the sequencer's state and start, never from a
comparator. The first three coarse decisions are read from cdn_q, which holds them until the code is formed, so
their copies were dropped. The logic has 102 flip-flops, of which 18 are clocked in every cycle, and the bench
gives 199.9 uW (194.5 + 5.5, codes 132, 511 and 891, signoff sim power at tt on the sources of 5d2e153, and the
same figure in its CI run). The logic's self-checking bench passes on the synthesised netlist and on the flow's
routed one in Icarus with the kit's functional cell models (1,188 conversions, no failure), and so does its reset
test on the synthesised netlist, in runs outside CI with no make target. The flow routes the logic without
violation, with a worst setup slack of 0.375 ns at the slow corner and a worst hold slack of 0.117 ns at the fast
corner (make flow on the same sources, and its CI run). The routed logic's extracted wiring in the flow's SPEF
sums to 3.46 pF on 985 nets, against the 5.67 pF that the estimate puts on the 778 nets of the synthesised
netlist, so the estimate errs high.
