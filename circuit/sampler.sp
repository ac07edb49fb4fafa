.subckt bootstrap vin top ctop trk trki trkb trkbl vdd vss

* pass devices, one boosted gate for both
xmmain vin gate top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 110 ohm boosted, 0.17 ns into 1.5 pF, so 1 MHz distortion stays below -80 dBc
xmcoarse vin gate ctop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of xmmain for a quarter of the array, time constants within 0.02 ns

* boost capacitor, bottom plate on the input side
xboost bottom boost sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=130 mult=130 $ 345 fF, about eight times the gate load, so that the gate stays about 1.6 V over the input at tt

* charge to vdd while holding
xmcharge boost gate vdd boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills 345 fF within the hold phase
xmground bottom trkbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the bottom plate within 50 mV of ground while the gate charges

* join the capacitor between input and gate while tracking
* The gate rises slowly enough for xmground to supply the charge that the bottom plate gives up. A gate that rose
* in 0.4 ns pulled the floating bottom plate and pgate 0.45 V below ground, with 2.3 V across xmstart and xmrelease.
xmtop gate pgate boost boost sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate rises in 1 to 2.2 ns
xminput vin gate bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the gate charge from the input
xmfollow pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps xmtop gate on the input
xmstart pgate trki bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts the boost before the gate rises
xmrelease pgate trki vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds xmtop off while holding
xmpdummy pgate trkb pgate vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ takes up the channel charge of xmrelease, which lifted pgate 0.14 V above vdd
xpgate pgate vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1 $ smallest plate, halves the kicks of trki on pgate

* gate discharge, xmshield keeps the boosted gate off the drain of xmoff
xmshield gate vdd shield vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ six times xmoff at low threshold, so that the gate follows shield down at once; two fingers share the drain on the gate
xmoff shield trkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate falls in about 0.1 ns
xmdummy shield trk shield vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmoff, whose channel charge pulled the idle gate 70 mV below ground

.ends bootstrap

.subckt sampler vinp vinn topp topn ctopp ctopn trk tsh vdd vss

* track control
* xmground lets go of the bottom plates 0.7 ns (ff) to 1.2 ns (ss) after trkb falls, once xminput conducts, and
* takes them again 0.1 to 0.2 ns after trkb rises, once the gate discharge has sampled the input.
xtrkb trk vss vss vdd vdd trkb sky130_fd_sc_hd__inv_2
xtrki trkb vss vss vdd vdd trki sky130_fd_sc_hd__inv_2
xtrkd1 trkb vss vss vdd vdd trkd1 sky130_fd_sc_hd__clkdlybuf4s25_1
xtrkd2 trkd1 vss vss vdd vdd trkd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xtrkd3 trkd2 vss vss vdd vdd trkd3 sky130_fd_sc_hd__clkdlybuf4s25_1
xtrkbl trkb trkd3 vss vss vdd vdd trkbl sky130_fd_sc_hd__or2_1

* estimated wiring to both sides
cwtrkb trkb vss 5f
cwtrki trki vss 5f
cwtrkbl trkbl vss 5f

xsidep vinp topp ctopp trk trki trkb trkbl vdd vss bootstrap
xsiden vinn topn ctopn trk trki trkb trkbl vdd vss bootstrap

* test short of the top plates
xtshb tsh vss vss vdd vdd tshb sky130_fd_sc_hd__inv_1
xtshi tshb vss vss vdd vdd tshi sky130_fd_sc_hd__inv_1
xmshortn topp tshi topn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, track time is long
xmshortp topp tshb topn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the upper half of the range
xmcshortn ctopp tshi ctopn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmcshortp ctopp tshb ctopn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

.ends sampler
