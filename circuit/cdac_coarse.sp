* switch pair for two half capacitors from one control: the direct half is on the rail while hi is high,
* the mirror half is then on ground. The switches form an inverter from the rail (vres or vref, about
* 1.17 v), so with the pfet body on vdd their conduction windows do not meet at tt and touch only for
* picoseconds at ff behind a kit inverter's edge; this is the break-before-make of the pair.
.subckt coarse_cell hi rail mirror direct vdd vss
xinv1 hi vss vss vdd vdd hib sky130_fd_sc_hd__inv_1
xinv2 hib vss vss vdd vdd hibb sky130_fd_sc_hd__inv_1

* direct half
xmdp direct hib rail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ about 0.5 kohm, as the nfet, so both sides kick alike
xmdn direct hib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.5 kohm for a 32 cu half

* mirror half
xmmp mirror hibb rail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as direct
xmmn mirror hibb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as direct
.ends coarse_cell

* as coarse_cell, but the direct half follows vin while ftg is high; ftgb is its inverse and fgb is high from
* the start of track until the follow switch has opened, so the ground switch closes only after that
.subckt coarse_cell_follow hi rail mirror direct vin ftg ftgb fgb vdd vss
xinv1 hi vss vss vdd vdd hib sky130_fd_sc_hd__inv_1
xinv2 hib vss vss vdd vdd hibb sky130_fd_sc_hd__inv_1
xnor hi fgb vss vss vdd vdd gz sky130_fd_sc_hd__nor2_1

* direct half with follow switch
xmdp direct hib rail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as coarse_cell
xmdn direct gz vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as coarse_cell
xmfn direct ftg vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input 0 to 1.2 v, with the pfet
xmfp direct ftgb vin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper part of the input range

* mirror half
xmmp mirror hibb rail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as coarse_cell
xmmn mirror hibb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as coarse_cell
.ends coarse_cell_follow

.subckt cdac_coarse ctopp ctopn vinp vinn vres trk cup0 cup1 cup2 cdn0 cdn1 cdn2 vdd vss

* follow timing, as in the main array
xdly1 trk vss vss vdd vdd trkd sky130_fd_sc_hd__dlygate4sd3_1
xdly2 trkd vss vss vdd vdd trkdd sky130_fd_sc_hd__dlygate4sd3_1
xftg trkd trkdd vss vss vdd vdd ftg sky130_fd_sc_hd__and2_1
xftgb trkd trkdd vss vss vdd vdd ftgb sky130_fd_sc_hd__nand2_1
xfgb trkd trkdd vss vss vdd vdd fgb sky130_fd_sc_hd__or2_1

* groups of 64, 32 and 16 cu in halves, a quarter of the main array's weights
* the b halves of group 2 follow the input, as the main array's two b halves do

* group 0
xcdn0 cdn0 vres pa0 nb0 vdd vss coarse_cell
xcup0 cup0 vres na0 pb0 vdd vss coarse_cell
xcpa0 ctopp pa0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xcpb0 ctopp pb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xcna0 ctopn na0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32
xcnb0 ctopn nb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 mult=32

* group 1
xcdn1 cdn1 vres pa1 nb1 vdd vss coarse_cell
xcup1 cup1 vres na1 pb1 vdd vss coarse_cell
xcpa1 ctopp pa1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb1 ctopp pb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna1 ctopn na1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb1 ctopn nb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* group 2
xcdn2 cdn2 vres pa2 nb2 vinn ftg ftgb fgb vdd vss coarse_cell_follow
xcup2 cup2 vres na2 pb2 vinp ftg ftgb fgb vdd vss coarse_cell_follow
xcpa2 ctopp pa2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xcpb2 ctopp pb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xcna2 ctopn na2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xcnb2 ctopn nb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8

* fixed part, two units short of a quarter of the main top plate
* The coarse groups switch from vres while it droops by 6 to 8 mV during the coarse search, and the main
* segment's weight is set by vref after the hand-over, which one missing unit makes up (about 0.7%). The
* other unit makes room for the comparator join's series switches, about 2.6 fF a side, which weigh four
* times as much here as on the main top plate.
xcpf ctopp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18 mult=18
xcnf ctopn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18 mult=18
.ends cdac_coarse
