.subckt test_follower vres test_en vres_test vdd vss

* The supply is switched at the drain, so the bias current sees no switch resistance on its way to
* the pin and the gate on vres stays clear of any switch charge.
xtestbuf test_en vss vss vdd vdd header_gate sky130_fd_sc_hd__inv_1 $ static control
xheader follower_drain header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.1 V at 50 uA, leaves the follower saturated
* The body is an isolated p-well in deep n-well tied to the source, because body effect would cut
* the follower gain to about 0.83.
xfollower follower_drain vres vres_test vres_test sky130_fd_pr__nfet_01v8 w=10 l=4 m=2
+ ad=1.4 as=2.9 pd=10.28 ps=20.58 $ long channel for a gain error near 0.3%
.ends test_follower
