* reservoir bank bit
* On a join the ground pair is released before the join gate falls. On a leave the join gate must
* pass the nor threshold on its way up before the ground pair turns on, so the two never conduct at once.
.subckt reservoir_bit vres ctl vdd vss units=1 wjoin=0.42 fingers=1 area=0.122 perimeter=1.42
xbuffer ctl vss vss vdd vdd ctlb sky130_fd_sc_hd__inv_1 $ static load
xground ctl joined vss vss vdd vdd grounded sky130_fd_sc_hd__nor2_1 $ drives two minimum gates
xjoin ctlb grounded vss vss vdd vdd joining sky130_fd_sc_hd__nor2_1 $ drives one inverter
xgate joining vss vss vdd vdd gate sky130_fd_sc_hd__inv_1 $ 8 um of gate at most, edge near 0.1 ns
xsense gate vss vss vdd vdd joined sky130_fd_sc_hd__inv_1 $ feedback only

xpjoin vres gate top vdd sky130_fd_pr__pfet_01v8 w={wjoin} l=0.15 m={fingers}
+ ad={area} as={area} pd={perimeter} ps={perimeter} $ width set per bit

* stacked ground pair
* Two devices in series cut the off-state leakage of a joined bit about fourfold at ff_hot,
* which would otherwise pull vres down during the 4096-cycle test park.
xnupper top grounded mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, discharge has many cycles
xnlower mid grounded vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, discharge has many cycles

xcap top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={units} mult={units} $ unit count per bit
.ends reservoir_bit

.subckt reservoir vres vref ref_on aux0 aux1 aux2 aux3 aux4 aux5 aux6 aux7 aux8 rst0 rst1 rst2 rst3
+ rst4 rst5 vdd vss

* C_ref
* Forty equal plates of 19.85 um make 32.0 pF at tt. Plates near the 20 um limit keep the edge
* term dw a small share, and mult=40 gives the mismatch of the whole area, which only scales the drop.
xcref vres vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 m=40 mult=40 $ 32.0 pF at tt, 36.0 pF at cap high

* junction estimates
* Multi-finger devices are folded with shared strips: ad = 0.14 w and pd = w + 0.28 a finger.
* Single devices use ad = 0.29 w and pd = 2 (w + 0.29).

* vref switch
xrefbuf1 ref_on vss vss vdd vdd ref_offb sky130_fd_sc_hd__inv_2 $ small load on the ref_on net
xrefn2 ref_onb ref_offb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8
+ ad=0.19 as=0.19 pd=1.94 ps=1.94 $ inv_8 strength, fanout about 4 into the last stage
xrefp2 ref_onb ref_offb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrefn2
xrefn3 ref_gate ref_onb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=32
+ ad=0.19 as=0.19 pd=1.94 ps=1.94 $ two inv_16 strengths, 0.3 ns into the switch gate
xrefp3 ref_gate ref_onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=32
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrefn3
* The n-well is tied to vref so that the switch has no source-body bias, which saves about
* a third of the width and of the injected charge.
xpref vres ref_gate vref vref sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=80
+ ad=0.7 as=0.72 pd=5.28 ps=5.4 $ 400 um, about 25 ohm at ss_cold

* injection dummy
* The dummy turns on one gate delay after the switch turns off and takes back the channel and
* overlap charge that the switch leaves on vres. Without it vres jumps by up to 11 mV at c4.
xdummyn dummy_gate ref_gate vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=16
+ ad=0.19 as=0.19 pd=1.94 ps=1.94 $ inv_16 strength, matches the switch gate edge
xdummyp dummy_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdummyn
xpdummy vres dummy_gate vres vref sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=52
+ ad=0.72 as=0.72 pd=5.4 ps=5.4 $ 65% of the switch, least release step over the corners

* C_aux bank
* Bits 4 to 8 add one 0.5 um finger per 16 units, so that the join time constant is about
* 1.7 ns at ss_cold on every bit and the switch charge grows with the bit weight.
xaux0 vres aux0 vdd vss reservoir_bit units=1 $ minimum switch
xaux1 vres aux1 vdd vss reservoir_bit units=2 $ minimum switch
xaux2 vres aux2 vdd vss reservoir_bit units=4 $ minimum switch
xaux3 vres aux3 vdd vss reservoir_bit units=8 $ minimum switch
xaux4 vres aux4 vdd vss reservoir_bit units=16 wjoin=0.5 fingers=1 area=0.145 perimeter=1.58 $ one finger
xaux5 vres aux5 vdd vss reservoir_bit units=32 wjoin=0.5 fingers=2 area=0.07 perimeter=0.78 $ two fingers
xaux6 vres aux6 vdd vss reservoir_bit units=64 wjoin=0.5 fingers=4 area=0.07 perimeter=0.78 $ four fingers
xaux7 vres aux7 vdd vss reservoir_bit units=128 wjoin=0.5 fingers=8 area=0.07 perimeter=0.78 $ eight fingers
xaux8 vres aux8 vdd vss reservoir_bit units=256 wjoin=0.5 fingers=16 area=0.07 perimeter=0.78 $ sixteen fingers

* C_reset bank
* Six bits take up the reset profile over B1 and the charge of the fine search, which follows B1 and
* the residue at the first fine decision, around a fixed offset.
xrst0 vres rst0 vdd vss reservoir_bit units=1 $ minimum switch
xrst1 vres rst1 vdd vss reservoir_bit units=2 $ minimum switch
xrst2 vres rst2 vdd vss reservoir_bit units=4 $ minimum switch
xrst3 vres rst3 vdd vss reservoir_bit units=8 $ minimum switch, 1 ns at ss_cold
xrst4 vres rst4 vdd vss reservoir_bit units=16 wjoin=0.5 fingers=1 area=0.145 perimeter=1.58 $ as aux4
xrst5 vres rst5 vdd vss reservoir_bit units=32 wjoin=0.5 fingers=2 area=0.07 perimeter=0.78 $ as aux5

.ends reservoir
