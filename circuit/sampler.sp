.subckt bootstrap vin top ctop trki trkb trkbl vdd vss

* pass devices, one boosted gate for both
xmmain vin gate top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 110 ohm boosted, 0.17 ns into 1.5 pF, so 1 MHz distortion stays near -90 dBc
xmcoarse vin gate ctop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of xmmain for a quarter of the array, time constants within 0.02 ns

* boost capacitor, bottom plate on the input side
xboost bottom boost sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=100 mult=100 $ 265 fF, about ten times the gate load

* charge to vdd while holding
xmcharge boost gate vdd boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills 265 fF within the hold phase
xmground bottom trkbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmcharge

* join the capacitor between input and gate while tracking
xmtop gate pgate boost boost sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate rises in about 0.3 ns
xminput vin gate bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the gate charge from the input
xmfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps xmtop gate on the input
xmstart pgate trki bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts the boost before the gate rises
xmrelease pgate trki vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds xmtop off while holding

* gate discharge, xmshield keeps the boosted gate off the drain of xmoff
xmshield gate vdd shield vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate falls in about 0.1 ns
xmoff shield trkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmshield

.ends bootstrap

.subckt sampler vinp vinn topp topn ctopp ctopn trk tsh vdd vss

* track control, xmground switches one stage after the gate drivers so that the gate discharge leads
xtrkb trk vss vss vdd vdd trkb sky130_fd_sc_hd__inv_2
xtrki trkb vss vss vdd vdd trki sky130_fd_sc_hd__inv_2
xtrkbl trki vss vss vdd vdd trkbl sky130_fd_sc_hd__inv_1

xsidep vinp topp ctopp trki trkb trkbl vdd vss bootstrap
xsiden vinn topn ctopn trki trkb trkbl vdd vss bootstrap

* test short of the top plates
xtshb tsh vss vss vdd vdd tshb sky130_fd_sc_hd__inv_1
xtshi tshb vss vss vdd vdd tshi sky130_fd_sc_hd__inv_1
xmshortn topp tshi topn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, track time is long
xmshortp topp tshb topn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the upper half of the range
xmcshortn ctopp tshi ctopn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmcshortp ctopp tshb ctopn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

.ends sampler
