sapquell comparator join bench: equaliser charge while the series switches conduct, and the join's wait
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/sampler.sp
.include circuit/cdac_coarse.sp
.include circuit/reservoir.sp
.include circuit/comparator.sp

.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/36e6} edge=100p
.param start=2n sample={start+tclk/2} release={sample+tclk/2}

* the largest input, which leaves the coarse plates furthest apart before the follow halves are grounded
.param vin=1.13

vdd vdd 0 {vdd}
vss vss 0 0
vref_source vref_far 0 {vref}
rref vref_far vref_mid 100
lref vref_mid vref 1n

rinp inp vinp 100
rinn inn vinn 100
vinp inp 0 {vcm+vin/2}
vinn inn 0 {vcm-vin/2}

* trk and ceval change on the same clock edge, each from a kit cell as from the control's flip-flops
vtrack track_in 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {sample} 0 {sample+edge} {vdd})
vjoin join_in 0 pwl(0 {vdd} {sample} {vdd} {sample+edge} 0 {release} 0 {release+edge} {vdd})
xtrack track_in vss vss vdd vdd trk sky130_fd_sc_hd__inv_2
xjoindrive join_in vss vss vdd vdd ceval sky130_fd_sc_hd__inv_1

* front end, coarse array and reservoir as in the converter, every coarse group in its track state
xsampler vinp vinn topp topn ctopp ctopn trk vss vdd vss sampler
xcoarse ctopp ctopn vinp vinn vres trk vss vss vss vss vss vss vdd vss cdac_coarse
xreservoir vres vref vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss reservoir

* main top plates at their size, so that the sampler sees its own load
xtopp topp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527
xtopn topn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527

* coarse comparator in reset behind its join
xjoin ctopp ctopn ceval cinp cinn vdd vss comparator_join
xcomparator cinp cinn vdd cq cqb vdd vss comparator_coarse

cwctopp ctopp vss 5f
cwctopn ctopn vss 5f
cwvres vres vss 150f
cwvref vref vss 300f

.tran 0.05n {release+8n}
.control
save v(vdd) v(ceval) v(xjoin.series) v(xjoin.seriesb) v(xcoarse.pb2) v(xcoarse.nb2)
+ @m.xjoin.xmsn.msky130_fd_pr__nfet_01v8[id] @m.xjoin.xmsp.msky130_fd_pr__pfet_01v8[id]
run
let equaliser = @m.xjoin.xmsn.msky130_fd_pr__nfet_01v8[id] + @m.xjoin.xmsp.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata join.txt v(vdd) v(ceval) v(xjoin.series) v(xjoin.seriesb) v(xcoarse.pb2) v(xcoarse.nb2) equaliser
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
