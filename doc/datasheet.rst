sapquell datasheet
==================

sapquell is a 10-bit, 2 MS/s fully differential SAR ADC for the column readout of an image sensor on SKY130 at
1.8 V. All columns share one 1.2 V reference, so the converter draws the large charge of its MSB segment and
its coarse array from a local 32 pF reservoir, and an auxiliary capacitor chosen by the coarse code makes that
charge the same for every code (capacitive reference stabilization). Only the six fine bits switch between the
reference and ground.

Block diagram
-------------

::

   vinp, vinn --> sampler --+--> topp, topn ---> cdac_main ---> comparator_main ---+
                            +--> ctopp, ctopn -> cdac_coarse -> comparator_coarse -+
   vref --> reservoir (C_ref, C_aux, C_reset, vref switch) -- vres --+--> MSB      |
                     test_follower --> vres_test                     +--> coarse   |
                                                                                   v
   clk, rst_n, start, trim, test_en, tc ------------------------------> sar_control --> dout, dvalid

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - vref
     - input
     - shared 1.2 V reference
   * - vinp, vinn
     - input
     - differential input, common mode 0.6 V, each side 0 to 1.2 V
   * - clk
     - input
     - 36 MHz conversion clock
   * - rst_n
     - input
     - asynchronous reset, active low; the converter idles while it is low, and conversions start from the
       third rising edge after release
   * - start
     - input
     - converts back to back while high; a conversion in progress finishes when it falls, and the converter
       then idles
   * - trim0..trim2
     - input
     - static C_aux gain trim, 2% steps from -8% (0) to +6% (7), 4 nominal
   * - test_en, tc0..tc3
     - input
     - production test mode and its forced coarse code
   * - dout0..dout9, dvalid
     - output
     - code, valid during cycle 17
   * - vres_test
     - analog output
     - source follower on the reservoir in test mode; the tester sinks its bias current

Operation
---------

A conversion takes 18 cycles of a 36 MHz clock. The top plates track the input for four cycles through
bootstrapped switches. A 4-bit split-capacitor coarse SAR with its own comparator then finds the coarse code
B1 in four cycles, switching its array from the isolated reservoir. In cycle 8 the fifteen MSB units of the main
array switch by B1 and the C_aux bank joins the reservoir with table(B1) scaled by the trim. In cycle 9 the
reservoir returns to the reference, and cycles 10 to 16 hold the seven decisions of the fine search, whose
weights 16, 16, 8, 4, 2 and 1 LSB give ±16 LSB of redundancy around the coarse window. In cycle 17 C_aux leaves,
the arrays return to their track state, C_reset joins the isolated reservoir and the code is registered:
D = 64 B1 + 32 + 16 d0 + 16 d1 + 8 d2 + 4 d3 + 2 d4 + d5 + (d6 - 1)/2, clipped to 0 to 1023, with d = ±1.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Sampler
     - Arrays and reservoir
     - Comparators
   * - 0 to 3
     - tracks
     - reservoir on vref, arrays in track state
     - shorted, off the top plates
   * - 4 to 7
     - holds
     - coarse array switches from the isolated reservoir
     - coarse joined, one decision a cycle
   * - 8
     - holds
     - MSB units switch by B1, C_aux(B1) joins the reservoir
     - shorted
   * - 9
     - holds
     - reservoir returns to vref (hand-over)
     - shorted
   * - 10 to 16
     - holds
     - fine groups switch between vref and ground
     - main joined, one decision a cycle
   * - 17
     - holds
     - C_aux leaves, arrays return, C_reset joins the isolated reservoir, code registered
     - shorted
   * - idle
     - holds, boost capacitors charging
     - reservoir on vref, arrays in track state
     - shorted, off the top plates

Each comparator is joined to its top plates only while it decides, the coarse one in cycles 4 to 7 and the main
one in cycles 10 to 16, and its two inputs are shorted together otherwise. The gate charge of the input pairs,
which depends on the voltage, then never sees the swing of the top plates from the sampled input to the common
mode, and the charge that equal gates share with the top plates on joining moves only the common mode.

Two MSB halves a side (units 13 and 14) follow their own input during track and are grounded after the
top-plate switch opens, so full scale is vref 512 C_u / (C_T - 32 C_u). The comparators are off the top plates
while the arrays switch, so C_T holds the arrays, the sampler and the wiring alone. The dc bench fits ±1.2148 V
at tt (1 LSB of 2.373 mV) and ±1.2030 to ±1.2195 V over the four corners (dc bench at the solved trim, CI run
of commit 0111740, extracted reservoir).

Idle and start-up
-----------------

The converter idles in hold while rst_n is low, until start is taken after its release, and whenever start is low
at the end of a conversion. The sampler then holds with its boost capacitors charging from vdd, the reservoir is
on vref and the arrays are in their track state, so the first conversion after power-up, after a reset or after
an idle of any length tracks for cycles 0 to 3 as every conversion does.

With vdd and vref ramped up from zero in 10 ns or 1 us, no initial condition, rst_n released 100 ns after the
ramp and +0.3 V at the input, the first conversion gave the code of the back-to-back conversions that followed
at every corner. After the 10 ns ramp the first conversions after an idle of 36 cycles and after a reset did the
same, except for one code less after the reset at ss_hot. The input lies on a code transition there: with
device bypass off the first conversion after the idle reads one code less instead, and with xtrtol=1 none does
(make convergence, runs/convergence/results.md), where the held values moved by less than 5 uV between
settings. The held top-plate difference of every first conversion lay within 0.05 mV of the back-to-back one at
every corner (powerup bench, signoff sim on commit 5b0f760, extracted reservoir, logic from the RTL). After an idle of 1 ms the boosted gate of the first track stood
1.52 V (ss_hot) to 1.56 V (ff_hot) over a 1.2 V input, within 0.01% of its back-to-back level at every corner
(sampler_idle bench, schematic, same run).

Reference charge
----------------

The coarse array and the MSB segment switch from the reservoir, and C_aux(B1) makes the reservoir voltage after
the MSB switch the same for every coarse code. After the hand-over the MSB halves on vref still see the top plates
move from the residue to zero during the fine search, which draws a charge that follows B1 and the residue. The
C_reset bank (six bits) joins the isolated reservoir in cycle 17 with an entry that its decoder takes from B1 and
the first three fine decisions, so that the charge each conversion draws from vref is the same for every input.
Both tables are filled by `make tables` from whole-converter simulations at tt on the extracted reservoir, with the
weight of every bank bit measured, because the wiring of each bit does not scale with its units. The C_reset
entries follow a line in the residue fitted over three conversions in every coarse window.

Over the dc bench's eight inputs and two more at both ends of coarse window 1, the
charge that one conversion draws from vref (from its own cycle 2 to the next one's) spreads by 27.9 fC at tt,
32.1 fC at ss_cold, 29.2 fC at ss_hot and 19.3 fC at ff_hot, against 37 fC, 0.5 LSB on C_ref (dc bench at the
solved trim without device bypass, CI run of commit 0111740, extracted reservoir). At the middle trim the corners gave 39.9 to
53.6 fC in earlier runs (runs/attempts/vref_charge_spread.md): the C_aux gain error that the trim takes up also bows the charge over the coarse code.

Redundancy
----------

The fine search covers ±16 LSB around each coarse window, 32.7 mV at the comparator input at ff_hot. The
coarse comparator is a copy of the main one, and both are joined to their top plates only while they decide.

.. list-table::
   :header-rows: 1

   * - Term at ff_hot, CI run of commit 0111740
     - mV
     - Source
   * - Coarse against main comparator offset, 3 sigma
     - 13.9
     - offset bench, 30 fixed-seed samples, schematic
   * - Coarse noise (0.18 mV) and coarse kT/C (0.19 mV), 4 sigma
     - 1.0
     - noise bench (.noise estimate for a clocked circuit); kT/C calculated
   * - Coarse threshold ratio at 448 LSB
     - 2.5
     - coarse bench, 0.24%
   * - Coarse and main sampling skew at Nyquist
     - 1.9
     - the plan's estimate, not simulated
   * - Coarse capacitor mismatch, coarse settling and hand-over residue
     - 2.0
     - the plan's estimate, not simulated
   * - Total, leaving 11.4 mV
     - 21.3
     -

A dc run at ff_hot with the device mismatch of the worst offset sample (coarse less main -9.7 mV) and inputs
across the outer coarse thresholds gave monotonic codes and 1.02 LSB of largest error after the fit (recorded
outside CI in runs/redundancy).

Test mode
---------

With test_en high at the start of a conversion the top plates are shorted during track, the coarse decisions
are replaced by tc3..tc0 (tc3 first) and the converter parks after cycle 8 with the reservoir isolated, for as
long as start stays high and at most 4096 cycles. The tester reads vres_test while the converter idles and in the
park; the difference is the drop on C_ref. Dropping start ends the park early. A drop read through the follower agrees
with the drop on vres within 0.19 mV from 0 to 56 mV (test-read bench of the reservoir and its follower, tt,
ss_cold, ss_hot and ff_hot, and the crossed corners, extracted reservoir). On the whole converter at tt the 16
coarse codes read within 0.143 mV of the drop on vres (test_read_converter bench, CI run of commit 0111740,
extracted reservoir). The follower is a cell of its own,
outside the drawn core, because its body is an isolated p-well in deep n-well.

Trim
----

The C_aux bank switches table(B1) units scaled by (46 + trim)/50 and rounded half up, so the trim sets the bank's
gain in 2% steps. Production test reads the drop on the reservoir in test mode for coarse codes 0, 3, 7, 12 and 15
at trim 4 and codes 0 and 15 at trim 0, takes the drop of the other codes on the line through those against the
bank's unit count, and sets the trim that gives the smallest spread over the 16 codes; a trim other than 4 is set
only when it gains more than 0.05 LSB. The benches do the same on the whole converter: the dc bench converts at
the solved trim, and the reservoir bench measures the 16 codes at it. The solved trims were 3 at tt, 6 at ss_cold,
5 at ss_hot and 0 at ff_hot (dc bench, CI run of commit 0111740, extracted reservoir). The range is used from
end to end over the corners, and at ff_hot the trim sits at its lowest code.

Model
-----

The Python model (`sapquell/model.py`) converts in charge, side by side, and reads the arrays from the netlist
that it is given: every MIM capacitor's units, which switch moves its bottom plate and from which rail. The
coarse search, the MSB switch, the fine search and the code formula follow the control exactly. Its parameters
come from block simulations that the model bench runs at the same corner with the corner's header and netlists:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - unit capacitance, top-plate capacitance of both arrays and their parasitic share
     - AC run of the arrays with the sampler holding and the comparators' joins open (benches/model_top_plates.sp)
   * - unit capacitor mismatch
     - 400 kit MIM units with the kit's mismatch on, one fixed seed
   * - main and coarse comparator input noise and gate load
     - .noise of the comparator bench, an estimate for a clocked circuit
   * - sampler gain and harmonics 2 to 7
     - 32-sample coherent transient near 1 MHz at 756 mV rms (benches/model_sampler.sp)
   * - reservoir drop after the MSB switch and what the hand-over leaves on vres and vref
     - the reservoir as the configuration simulates it (the extracted core), with the MSB charge drawn by C_aux units (benches/model_handover.sp)

kT/C is drawn for every conversion from the sampled capacitance and the corner's temperature. Comparator offsets
are zero, as in the schematic without device mismatch. The reservoir voltage after the MSB switch is the
block simulation's drop with the specification's 0.5 LSB spread laid over the coarse codes as a worst case,
alternating from code to code, because the reservoir bench measures the spread but not its profile in every
part.

sndr_db is the lowest SNDR of 100 seeded capacitor-mismatch draws for a 756 mV rms sine at bin 1919 of a
4096-sample coherent record (0.937 MHz at 2 MS/s), with kT/C and comparator noise drawn for every conversion.
inl_lsb and dnl_lsb are the mean plus three standard deviations of the peak INL and DNL of 1000 seeded draws of
capacitor mismatch, untrimmed, against a least-squares line through the transition levels, which are found by
bisection. Every LSB figure counts the smaller of 2.34 mV and the converter's own LSB. The dc bench runs the
same block simulations at its corner and prints the largest code difference between the model and the
transistors on its eight inputs (model_difference_lsb), with nothing fitted between them.

Electrical characteristics
--------------------------

The table holds every row of the specification and of the project at the corners and mismatch samples that each
row names, with the least, typical (tt, no mismatch) and greatest value over them. The last column says whether a
figure comes from the model, from schematic blocks, or from a bench that simulates the extracted reservoir with
schematic blocks around it (extracted). A row whose figure misses its limit is listed, with its reason, in the
project's pending list.

.. include:: characteristics.rst

Area and power
--------------

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - Reservoir core (C_ref, C_aux and C_reset banks, their switches and drivers, vref switch and dummy)
     - 26,634 um2
     - drawn layout, reservoir configuration, CI run of commit 0111740
   * - sar_control
     - 134.4 um by 134.4 um (18,069 um2), 7,014 um2 of cells
     - OpenROAD flow, CI run of 5d2e153
   * - Sampler, main and coarse arrays, comparators, test follower
     - not drawn
     - schematic only

.. list-table::
   :header-rows: 1

   * - Supply at tt, 2 MS/s
     - uW
     - Source
   * - vdd (logic, comparators, samplers, drivers)
     - 194.5
     - power bench, three conversions at -0.9, 0 and 0.9 V, CI run of 5d2e153
   * - vref (reservoir refill and fine bits)
     - 5.5
     - same run
   * - Total, against 250
     - 199.9
     -

The power bench measures the two supplies of the whole converter. It does not split vdd between the blocks,
which share the supply inside the converter. The reservoir core comes from its extracted layout and the other
analog blocks from their schematics. sar_control is its synthesised netlist, every kit cell of the converter is
the kit's layout of that cell as extracted by Magic (junction areas and perimeters, in-cell wiring), and every net
of the logic carries the length that the cell library's wire-load table gives for its fanout. That estimate
puts 5.67 pF on the logic's nets, against 3.46 pF in the routed layout's extraction (make flow on 5d2e153).

sar_control clocks its sequencer and phase outputs (18 flip-flops) in every cycle. Its other 84 flip-flops sit
behind five of the kit's integrated clock gates (dlclkp_1), one for each group of registers that changes in the
same cycles. The gates' enables come from the sequencer's state and from start, never from a comparator, and the
flow builds its clock tree through the gates and times their enables.

Curves
------

.. figure:: codes.png

   Codes of the dc bench's eight inputs at every corner, and their error after an offset and gain fit
   (transistors, extracted reservoir, at the trim that test mode solves).

.. figure:: model_linearity.png

   INL and DNL of one seeded capacitor-mismatch draw, untrimmed (model at tt).

.. figure:: model_spectrum.png

   Spectrum of one 4096-sample record of a 756 mV rms sine at 0.937 MHz with one mismatch draw, kT/C and
   comparator noise (model at tt).

.. figure:: reservoir_trim.png

   V(vres) at the end of cycle 8, after the MSB switch, over the 16 coarse codes at the middle trim and at the
   chosen trim, at every corner (reservoir bench, extracted reservoir).

.. figure:: reservoir_layout.png

   Drawn reservoir core: C_ref, the C_aux and C_reset banks with their switches and drivers, and the vref switch
   with its dummy.

The curves and the characteristics table are written by `make datasheet` from the run folders of the last
`make signoff`.
