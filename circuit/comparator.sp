.subckt comparator_main inp inn clk q qb vdd vss

* clock buffer
xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xclki clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_2

* tail and input pair, wells on the tail to drop the body effect
xmtail tail clki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair sets the current, tail node stays near vdd
xminp xp inp tail tail sky130_fd_pr__pfet_01v8 w=52 l=0.3 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ 15.6 um2 for 2.1 mV pair sigma, l=0.3 for integration gain, gm/id 12 at 2.2 uA/um (115 uA)
xminn xn inn tail tail sky130_fd_pr__pfet_01v8 w=52 l=0.3 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ as xminp

* regenerative pairs
xmcrossp outn outp xp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 um2, because at ff_hot its mismatch reaches the input at half weight
xmcrossn outp outn xn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmcrossp
xmlatchp outn outp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2 keeps its offset share small
xmlatchn outp outn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmlatchp

* reset to ground
xmresetxp xp clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears 150 fF well inside half a cycle
xmresetxn xn clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmresetxp
xmresetop outp clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small to load the outputs little
xmreseton outn clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmresetop

* nor latch holds the decision while both outputs sit at ground
xlatchq outn qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
xlatchqb outp q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1

.ends comparator_main

* the coarse comparator is a copy of the main one
* Its gates join the coarse top plates (about 130 C_u) only once they are sampled, so its input capacitance
* no longer sets a threshold and only scales the coarse signal by about 15%, against a third less offset.
.subckt comparator_coarse inp inn clk q qb vdd vss

* clock buffer
xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xclki clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_2

* tail and input pair
xmtail tail clki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the main tail
xminp xp inp tail tail sky130_fd_pr__pfet_01v8 w=52 l=0.3 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ as the main pair
xminn xn inn tail tail sky130_fd_pr__pfet_01v8 w=52 l=0.3 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ as xminp

* regenerative pairs
xmcrossp outn outp xp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the main pair
xmcrossn outp outn xn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmcrossp
xmlatchp outn outp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the main pair
xmlatchn outp outn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmlatchp

* reset to ground
xmresetxp xp clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the main reset
xmresetxn xn clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmresetxp
xmresetop outp clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the main reset
xmreseton outn clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmresetop

* nor latch
xlatchq outn qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
xlatchqb outp q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1

.ends comparator_coarse

* comparator inputs joined to the top plates while join is high and shorted together otherwise
* The gates then see the top plates only once their swing has ended, so their voltage-dependent charge
* does not bend the array's steps, and equal charge on both gates moves only the common mode.
.subckt comparator_join topp topn join inp inn vdd vss

* join request, late on its rising edge only
* Six delay cells hold the series switches open until the coarse array's follow halves are grounded, which
* takes two delay cells of the same kind after the clock edge that also raises join, so the two track. The
* main join waits as long, well inside the half cycle before its first decision.
xdelay1 join vss vss vdd vdd joind1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 joind1 vss vss vdd vdd joind2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 joind2 vss vss vdd vdd joind3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 joind3 vss vss vdd vdd joind4 sky130_fd_sc_hd__dlygate4sd3_1
xdelay5 joind4 vss vss vdd vdd joind5 sky130_fd_sc_hd__dlygate4sd3_1
xdelay6 joind5 vss vss vdd vdd joind6 sky130_fd_sc_hd__dlygate4sd3_1
xrequest join joind6 vss vss vdd vdd request sky130_fd_sc_hd__and2_1
xrequestb request vss vss vdd vdd requestb sky130_fd_sc_hd__inv_1

* non-overlapping gates
* Each nor waits for the other pair's nfet gate, seen through a buffer, because a nor input at half the supply
* still leaves that nfet on.
xseriesnor requestb equalised vss vss vdd vdd seriesraw sky130_fd_sc_hd__nor2_1
xseriesb seriesraw vss vss vdd vdd seriesb sky130_fd_sc_hd__inv_1
xseries seriesb vss vss vdd vdd series sky130_fd_sc_hd__inv_1
xseriessense series vss vss vdd vdd seriesd sky130_fd_sc_hd__buf_1
xequalisenor request seriesd vss vss vdd vdd equaliseraw sky130_fd_sc_hd__nor2_1
xequaliseb equaliseraw vss vss vdd vdd equaliseb sky130_fd_sc_hd__inv_1
xequalise equaliseb vss vss vdd vdd equalise sky130_fd_sc_hd__inv_1
xequalisesense equalise vss vss vdd vdd equalised sky130_fd_sc_hd__buf_1

* series switches and equaliser
xmpn topp series inp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.8 kohm near the common mode, so the top plates take up the pair's kickback during integration
xmpp topp seriesb inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper part of the top-plate range
xmnn topn series inn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmpn
xmnp topn seriesb inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmpp
xmsn inp equalise inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equalises the gates between joins
xmsp inp equaliseb inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmsn
.ends comparator_join
