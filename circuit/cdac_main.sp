* switch pair for two half capacitors from one control: the direct half is on the rail while hi is high,
* the mirror half is then on ground. The switches form an inverter from the rail (vres or vref, about
* 1.17 v), so with the pfet body on vdd their conduction windows do not meet at tt and touch only for
* picoseconds at ff behind a kit inverter's edge; this is the break-before-make of the pair.
.subckt cdac_cell hi rail mirror direct vdd vss
xinv1 hi vss vss vdd vdd hib sky130_fd_sc_hd__inv_1
xinv2 hib vss vss vdd vdd hibb sky130_fd_sc_hd__inv_1

* direct half
xmdp direct hib rail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ about 0.9 kohm, as the nfet, so both sides kick alike
xmdn direct hib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, about 0.9 kohm

* mirror half
xmmp mirror hibb rail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as direct
xmmn mirror hibb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as direct
.ends cdac_cell

* as cdac_cell, but the direct half follows vin while ftg is high; ftgb is its inverse and fgb is high from
* the start of track until the follow switch has opened, so the ground switch closes only after that
.subckt cdac_cell_follow hi rail mirror direct vin ftg ftgb fgb vdd vss
xinv1 hi vss vss vdd vdd hib sky130_fd_sc_hd__inv_1
xinv2 hib vss vss vdd vdd hibb sky130_fd_sc_hd__inv_1
xnor hi fgb vss vss vdd vdd gz sky130_fd_sc_hd__nor2_1

* direct half with follow switch
xmdp direct hib rail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as cdac_cell
xmdn direct gz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as cdac_cell
xmfn direct ftg vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input 0 to 1.2 v, with the pfet
xmfp direct ftgb vin vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper part of the input range

* mirror half
xmmp mirror hibb rail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as cdac_cell
xmmn mirror hibb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as cdac_cell
.ends cdac_cell_follow

.subckt cdac_main topp topn vinp vinn vres vref trk up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13
+ up14 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 fup0 fup1 fup2 fup3 fup4 fup5 fdn0 fdn1
+ fdn2 fdn3 fdn4 fdn5 vdd vss

* follow timing: the follow switches open after the sampler and ground the halves after that
xdly1 trk vss vss vdd vdd trkd sky130_fd_sc_hd__dlygate4sd3_1
xdly2 trkd vss vss vdd vdd trkdd sky130_fd_sc_hd__dlygate4sd3_1
xftg trkd trkdd vss vss vdd vdd ftg sky130_fd_sc_hd__and2_1
xftgb trkd trkdd vss vss vdd vdd ftgb sky130_fd_sc_hd__nand2_1
xfgb trkd trkdd vss vss vdd vdd fgb sky130_fd_sc_hd__or2_1

* msb segment: unit k has halves a (track on vres) and b (track on ground) on each side
* units 13 and 14 have their b halves following the input during track

* unit 0
xdn0 dn0 vres pa0 nb0 vdd vss cdac_cell
xup0 up0 vres na0 pb0 vdd vss cdac_cell
xcpa0 topp pa0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb0 topp pb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna0 topn na0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb0 topn nb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 1
xdn1 dn1 vres pa1 nb1 vdd vss cdac_cell
xup1 up1 vres na1 pb1 vdd vss cdac_cell
xcpa1 topp pa1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb1 topp pb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna1 topn na1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb1 topn nb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 2
xdn2 dn2 vres pa2 nb2 vdd vss cdac_cell
xup2 up2 vres na2 pb2 vdd vss cdac_cell
xcpa2 topp pa2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb2 topp pb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna2 topn na2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb2 topn nb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 3
xdn3 dn3 vres pa3 nb3 vdd vss cdac_cell
xup3 up3 vres na3 pb3 vdd vss cdac_cell
xcpa3 topp pa3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb3 topp pb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna3 topn na3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb3 topn nb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 4
xdn4 dn4 vres pa4 nb4 vdd vss cdac_cell
xup4 up4 vres na4 pb4 vdd vss cdac_cell
xcpa4 topp pa4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb4 topp pb4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna4 topn na4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb4 topn nb4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 5
xdn5 dn5 vres pa5 nb5 vdd vss cdac_cell
xup5 up5 vres na5 pb5 vdd vss cdac_cell
xcpa5 topp pa5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb5 topp pb5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna5 topn na5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb5 topn nb5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 6
xdn6 dn6 vres pa6 nb6 vdd vss cdac_cell
xup6 up6 vres na6 pb6 vdd vss cdac_cell
xcpa6 topp pa6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb6 topp pb6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna6 topn na6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb6 topn nb6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 7
xdn7 dn7 vres pa7 nb7 vdd vss cdac_cell
xup7 up7 vres na7 pb7 vdd vss cdac_cell
xcpa7 topp pa7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb7 topp pb7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna7 topn na7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb7 topn nb7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 8
xdn8 dn8 vres pa8 nb8 vdd vss cdac_cell
xup8 up8 vres na8 pb8 vdd vss cdac_cell
xcpa8 topp pa8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb8 topp pb8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna8 topn na8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb8 topn nb8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 9
xdn9 dn9 vres pa9 nb9 vdd vss cdac_cell
xup9 up9 vres na9 pb9 vdd vss cdac_cell
xcpa9 topp pa9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb9 topp pb9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna9 topn na9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb9 topn nb9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 10
xdn10 dn10 vres pa10 nb10 vdd vss cdac_cell
xup10 up10 vres na10 pb10 vdd vss cdac_cell
xcpa10 topp pa10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb10 topp pb10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna10 topn na10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb10 topn nb10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 11
xdn11 dn11 vres pa11 nb11 vdd vss cdac_cell
xup11 up11 vres na11 pb11 vdd vss cdac_cell
xcpa11 topp pa11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb11 topp pb11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna11 topn na11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb11 topn nb11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 12
xdn12 dn12 vres pa12 nb12 vdd vss cdac_cell
xup12 up12 vres na12 pb12 vdd vss cdac_cell
xcpa12 topp pa12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb12 topp pb12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna12 topn na12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb12 topn nb12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 13
xdn13 dn13 vres pa13 nb13 vinn ftg ftgb fgb vdd vss cdac_cell_follow
xup13 up13 vres na13 pb13 vinp ftg ftgb fgb vdd vss cdac_cell_follow
xcpa13 topp pa13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb13 topp pb13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna13 topn na13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb13 topn nb13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* unit 14
xdn14 dn14 vres pa14 nb14 vinn ftg ftgb fgb vdd vss cdac_cell_follow
xup14 up14 vres na14 pb14 vinp ftg ftgb fgb vdd vss cdac_cell_follow
xcpa14 topp pa14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcpb14 topp pb14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcna14 topn na14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16
xcnb14 topn nb14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16

* fine array: groups 0 to 4 in halves between vref and ground, group 5 one unit a side

* group 0, 16 cu
xfdn0 fdn0 vref pfa0 nfb0 vdd vss cdac_cell
xfup0 fup0 vref nfa0 pfb0 vdd vss cdac_cell
xcfpa0 topp pfa0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xcfpb0 topp pfb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xcfna0 topn nfa0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xcfnb0 topn nfb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8

* group 1, 16 cu
xfdn1 fdn1 vref pfa1 nfb1 vdd vss cdac_cell
xfup1 fup1 vref nfa1 pfb1 vdd vss cdac_cell
xcfpa1 topp pfa1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xcfpb1 topp pfb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xcfna1 topn nfa1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8
xcfnb1 topn nfb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8

* group 2, 8 cu
xfdn2 fdn2 vref pfa2 nfb2 vdd vss cdac_cell
xfup2 fup2 vref nfa2 pfb2 vdd vss cdac_cell
xcfpa2 topp pfa2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xcfpb2 topp pfb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xcfna2 topn nfa2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4
xcfnb2 topn nfb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4

* group 3, 4 cu
xfdn3 fdn3 vref pfa3 nfb3 vdd vss cdac_cell
xfup3 fup3 vref nfa3 pfb3 vdd vss cdac_cell
xcfpa3 topp pfa3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xcfpb3 topp pfb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xcfna3 topn nfa3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2
xcfnb3 topn nfb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2

* group 4, 2 cu
xfdn4 fdn4 vref pfa4 nfb4 vdd vss cdac_cell
xfup4 fup4 vref nfa4 pfb4 vdd vss cdac_cell
xcfpa4 topp pfa4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1
xcfpb4 topp pfb4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1
xcfna4 topn nfa4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1
xcfnb4 topn nfb4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1

* group 5, one side moves
xfdn5 fdn5 vref spare5n nf5 vdd vss cdac_cell
xfup5 fup5 vref spare5p pf5 vdd vss cdac_cell
xcfp5 topp pf5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1
xcfn5 topn nf5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1
.ends cdac_main
