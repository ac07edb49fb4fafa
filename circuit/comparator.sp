.subckt comparator_main inp inn clk q qb vdd vss

* clock buffer
xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xclki clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_2

* tail and input pair, wells on the tail to drop the body effect
xmtail tail clki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair sets the current, tail node stays near vdd
xminp xp inp tail tail sky130_fd_pr__pfet_01v8 w=52 l=0.3 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ 15.6 um2 for 2.1 mV pair sigma, l=0.3 for integration gain, gm/id 12 at 2.2 uA/um (115 uA)
xminn xn inn tail tail sky130_fd_pr__pfet_01v8 w=52 l=0.3 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ as xminp

* regenerative pairs
xmcrossp outn outp xp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 um2 keeps its offset share small, regular vt delays regeneration for gain
xmcrossn outp outn xn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xmcrossp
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

.subckt comparator_coarse inp inn clk q qb vdd vss

* clock buffer
xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xclki clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_1

* tail and input pair
xmtail tail clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the main tail
xminp xp inp tail tail sky130_fd_pr__pfet_01v8 w=13 l=0.3 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ a quarter of the main pair, so its gate load on the quarter-scale array keeps the main array's share; 4.2 mV pair sigma
xminn xn inn tail tail sky130_fd_pr__pfet_01v8 w=13 l=0.3 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ as xminp

* regenerative pairs
xmcrossp outn outp xp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ main ratio to the pair
xmcrossn outp outn xn vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xmcrossp
xmlatchp outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ main ratio to the pair
xmlatchn outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ as xmlatchp

* reset to ground
xmresetxp xp clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmresetxn xn clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmresetop outp clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmreseton outn clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* nor latch
xlatchq outn qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
xlatchqb outp q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1

.ends comparator_coarse

* comparator inputs joined to the top plates while join is high and shorted together otherwise
* The gates then see the top plates only once their swing has ended, so their voltage-dependent charge
* does not bend the array's steps, and equal charge on both gates moves only the common mode.
.subckt comparator_join topp topn join inp inn vdd vss

* the join waits until the sampler has opened, which happens on the same clock edge for the coarse comparator
xdelay join vss vss vdd vdd joind sky130_fd_sc_hd__dlygate4sd3_1
xjoinb joind vss vss vdd vdd joinb sky130_fd_sc_hd__inv_1

* series switches and equaliser
xmpn topp joind inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 kohm with the pfet, 0.4 ns into the main pair
xmpp topp joinb inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper part of the top-plate range
xmnn topn joind inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmpn
xmnp topn joinb inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmpp
xmsn inp joinb inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equalises the gates between joins
xmsp inp joind inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmsn
.ends comparator_join
