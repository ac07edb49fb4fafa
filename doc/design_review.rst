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
     - Four MSB halves a side follow their input during track and are grounded after the top-plate switch
       opens, so full scale is vref 512 C_u / (C_T - 64 C_u).
     - dc bench prints full_scale_v at every corner; the model's SNDR row (*not built*) drives 756 mV rms
   * - A pass gate from vres to the test pin shares charge with the pin and shows 0.39 of the true drop.
     - the production test cannot work
     - A source follower with its gate always on vres, biased by the tester through vres_test; the pin is read
       in track and in the park.
     - test-read bench of the reservoir block with the tester load; the same read on the whole converter over
       the 16 codes is *not built*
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
     - coarse-threshold bench at ss_cold and ff_hot (row coarse_threshold of the project's configuration, 0.5%);
       the dc bench's three inputs near coarse thresholds were placed for the circuit before the comparator
       joins and now lie about 25 to 50 mV inside them (*to be moved*, listed in the pending list)
   * - The hand-over cannot settle to 1.4 mV in the half cycle before a first fine decision at ss_cold.
     - eats the redundancy margin
     - The hand-over has the whole of c9, the fine search runs from c10 to c16 and reset moves to c17.
     - dc bench prints handover_residue_mv at every corner; reservoir settle bench for the switch alone
   * - The locked rows need more CPU than 30 minutes on 8 cores.
     - eats the CI margin
     - CI is budgeted by summed CPU, 240 CPU-minutes, and the reservoir bench solves the trim from two bank
       settings and confirms it once.
     - CI prints each run's CPU time and their sum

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
     - *not built*: the reservoir layout and its configuration stand in the pending list
   * - C_reset acts only in c17 and the reservoir bench stopped at c8, so a wrong or inverted decoder passes
       every row while the shared reference supplies up to 48 fC of code-dependent charge at c0.
     - the reference stabilization fails unseen
     - The reservoir bench runs each code of its confirming run to the end of c17 and reports as spread_lsb
       the larger of the spreads at the ends of c8 and c17.
     - reservoir bench (spread_c8_lsb, spread_c17_lsb)
