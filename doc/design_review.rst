Design review
=============

The plan was reviewed against the specification before design work, by hand calculation and without simulation,
and again later for the cases in the second table. Each finding is kept here with the run that covers it. A run
marked *not built* does not exist yet, and its row stands in the pending list.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A trim search on the reservoir and MSB segment alone misses the fine array and the top-plate parasitic,
       so its K is 11 to 16% high and the best trim leaves 0.50 to 0.93 LSB at tt.
     - blocks the reservoir rows
     - The reservoir bench drives the whole converter in test mode, every array, the sampler and both
       comparators in place.
     - reservoir bench (signoff), which also prints normal_vs_test_lsb for one ordinary conversion in window 12
   * - Top-plate sampling with C_T = 557 C_u gives a full scale of only ±1.10 V (±0.98 V at ff_hot with a
       large main pair), so the -1 dBFS sine clips.
     - blocks the SNDR and dc rows
     - MSB halves follow their input during track and are grounded after the top-plate switch opens, so full
       scale is vref 512 C_u / (C_T - C_f). Once the comparators left the top plates, two halves a side
       (C_f = 32 C_u) give ±1.21 V (see the third table).
     - row full_scale of the project's configuration on the dc bench (1.20 to 1.25 V, every corner); the
       model's SNDR row (*not built*) drives 756 mV rms
   * - A pass gate from vres to the test pin shares charge with the pin and shows 0.39 of the true drop.
     - the production test cannot work
     - A source follower with its gate always on vres, biased by the tester through vres_test; the pin is read
       in track and in the park.
     - test-read bench of the reservoir block with the tester load at every corner (rows test_read_error and
       test_park_droop), and the test_read_converter bench, which reads the 16 codes on the whole converter at tt
   * - C_aux taken off vres at c9 makes the hand-over charge depend on the code by 12.3 fC.
     - eats the reference margin
     - C_aux stays on vres through the hand-over and the fine search and leaves at c17.
     - dc bench prints vref_charge_spread_fc
   * - A coarse array switching from vref draws 37 fC of code-dependent charge from the shared reference.
     - eats the reference margin
     - The coarse array switches from vres, which is isolated from c4, and the C_aux table takes up its charge.
     - reservoir bench (test mode switches the coarse array) and vref_charge_spread_fc of the dc bench
   * - The MIM unit moves by -25% and +31% over the cap corners while the other top-plate loads stay, so a
       coarse array with a different non-MIM share misplaces the outer threshold by 14 to 29 mV.
     - blocks the dc and DNL rows
     - The coarse array is a quarter-scale copy of the main top plate from the same unit, with the same
       input-following share (16 of 140 C_u against 64 of 563 C_u), and the coarse comparator is the main one
       scaled by a quarter. The fixed coarse capacitance is one unit short of a quarter, which makes up for the
       droop of vres during the coarse search.
     - coarse-threshold bench at every corner (row coarse_threshold of the project's configuration, 0.5%), with
       its inputs across the crossings; three dc inputs lie 1 mV beyond the coarse thresholds measured at tt
   * - The hand-over cannot settle to 1.4 mV in the half cycle before a first fine decision at ss_cold.
     - eats the redundancy margin
     - The hand-over has the whole of c9, the fine search runs from c10 to c16 and reset moves to c17.
     - dc bench prints handover_residue_mv at every corner; reservoir settle bench for the switch alone
   * - The locked rows need more CPU than 30 minutes on 8 cores.
     - eats the CI margin
     - CI is budgeted by summed CPU, 240 CPU-minutes. With the 16 codes measured at the solved trim on the
       extracted core, the reservoir bench alone took 316 CPU-minutes; the extracted fingers are merged, a
       mismatch sample solves its trim from seven codes, the corners stop every code after the MSB switch, and
       the power bench runs three conversions side by side, which brought CI to 51 minutes and 351 CPU-minutes.
     - CI prints each run's CPU time, their sum and the span of the runs; the sum stands in the pending list

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A NAND latch behind a PMOS-input StrongARM loses the decision when both outputs reset low on the
       capturing clock edge; with clock-tree delay the control reads 1 whatever the decision.
     - wrong codes on silicon while every row passes
     - NOR latch, which holds while both StrongARM outputs are low, so the decision stands through the
       whole high phase.
     - comparator delay bench, which checks that q holds through the high phase; the dc bench with the latch
       in the converter
   * - The spread row is binding on the extracted layout, and a kind models configuration can pass it on the
       schematic. Wiring of 0.4 fF a unit on the C_aux bank leaves 0.8 LSB that no trim corrects.
     - the binding row can pass on the wrong netlist
     - A configuration of kind analog for the drawn reservoir core with DRC and LVS, its extracted netlist in
       the converter, and the C_aux table filled from that netlist.
     - the reservoir core is drawn (configuration reservoir, kind analog, with DRC, LVS and extraction), every
       converter bench simulates its extracted netlist, and make tables fills both tables on it
   * - C_reset acts only in c17 and the reservoir bench stopped at c8, so a wrong or inverted decoder passes
       every row while the shared reference supplies up to 48 fC of code-dependent charge at c0.
     - the reference stabilization fails unseen
     - The C_reset decoder is filled from the charge of ordinary conversions, and the charge that each
       conversion draws from vref is a row of its own.
     - row vref_charge_spread of the project's configuration on the dc bench (37 fC, every corner)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - During the fine search the MSB halves on vref see the top plates move from the residue r0 to zero and
       draw 32 C_u (15 - 2 B1) r0 / 2, up to ±45 fC at tt in the outer windows, which C_aux and a C_reset read
       by B1 alone cannot take up.
     - the stabilization fails in part, unseen by every binding row
     - A six-bit C_reset bank whose decoder reads B1 and the first three fine decisions, filled from ordinary
       conversions at three residues in every coarse window. The dc bench counts each conversion's charge from
       its own c2 to the next one's, so that its return and reset count with it, and converts at the trim that
       test mode solves for the part, because the C_aux gain error that the trim takes up also bows the charge.
     - row vref_charge_spread on the dc bench (37 fC, every corner), with two inputs at both ends of coarse
       window 1
   * - The main comparator's offset is 3.8 mV sigma at ff_hot and the quarter-size coarse one about twice
       that, so 3 sigma of their difference with the other terms overdraws the ±16 LSB of redundancy.
     - 3-sigma parts give wrong codes while every row passes
     - The coarse comparator is a copy of the main one, and the series switches of the joins are 4 um, which
       took the main offset through the join from 11.7 to 2.0 mV sigma at tt. The redundancy budget is closed
       from measured figures in the datasheet.
     - row comparator_offset on the offset bench (3 sigma within ±16.1 mV, 30 fixed-seed samples at tt and
       ff_hot); a dc run at ff_hot with the worst sample and inputs across the outer coarse thresholds,
       recorded outside CI (runs/redundancy)
   * - The comparator join closes its series switches one inverter before the equaliser opens, and the coarse
       join closes before the following halves are grounded, so about 4 fC moves between the plates.
     - eats the redundancy margin
     - Non-overlapping gates from cross-coupled nor2 gates, and a coarse join that waits six kit delay cells,
       against the two that ground the following halves.
     - rows join_overlap (0.1 fC) and join_wait (0.4 ns) on the join bench, and coarse_threshold, at every
       corner
   * - With the comparators off the top plates during track, C_T is about 538 C_u and four following halves
       a side give a full scale of ±1.30 V.
     - a requirement of the specification missed
     - Only the b halves of MSB units 13 and 14 follow their input, and group 2's in the coarse array, so
       both arrays keep equal following shares.
     - row full_scale on the dc bench (1.20 to 1.25 V, every corner)
   * - The spread after trim at a trim other than the middle one was predicted from two bank settings, and
       the check on one code missed the prediction by more than the spread.
     - a binding row can pass while the trimmed part is worse
     - The 16 codes are simulated at the chosen trim, and spread_lsb is their measured spread after the MSB
       switch. A corner runs every code at the middle trim first, for the untrimmed row; a mismatch sample
       solves the trim from five codes at the middle trim and two at trim 0, and runs the 16 codes once.
     - reservoir bench (spread_lsb measured at the chosen trim at every corner and sample; the prediction is
       printed beside it)

Below the bar of a serious fault, the same reading found that the flow took the comparator decisions 5.0 ns
after the falling edge against 5.1 ns measured. The decision bench now measures the slowest decision at every
corner (7.41 ns, coarse comparator at ss_cold), and the flow's input delay on the comparator outputs is 8.5 ns at
most and 0.5 ns at least. It also found that `make demo` printed nothing while it ran, and it now reports each of
its parallel runs as it ends.

Review of the closed corners
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Idling in track leaves the boost capacitors unrefilled, so first conversions after power-up or a long
       idle miss by up to 126 codes.
     - gross codes
     - Reset and idle in hold, tracking only in cycles 0 to 3.
     - rows first_conversion, sampler_idle_boost
   * - With junctions and wire loads, 105 flip-flops clocked in every cycle drew 318.9 uW against 250 at
       tt.
     - the power limit missed
     - Five clock gates, and extracted cell views with wire loads in the power bench.
     - rows power, power_logic_junctions, power_logic_wires
