sapquell comparator decision bench: clock edge to settled decision for small and large inputs, and energy
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/comparator.sp

.param vdd=1.8 vcm=0.53
.param tclk={1/36e6} edge=100p tcq=0.3n
.func at(k) {k*tclk+tcq+1n}

* half an LSB of 2.34 mV on the bottom plates, and a large step for the fastest decision
.param small=1.17m large=0.3

* each comparator core on a supply of its own for its energy
vdd vdd 0 {vdd}
vss vss 0 0
vsupplym vddm 0 {vdd}
vsupplyc vddc 0 {vdd}

* clock through a kit inverter as in the fixture, rising at the start of every cycle
vclock clock_in 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* gated comparator clocks as in the converter, ceval and meval high throughout, so that the gates start
* from the top plates' level
vjoin join_in 0 0
xjoindrive join_in vss vss vdd vdd eval sky130_fd_sc_hd__inv_1
xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
xgatem eval clkb vss vss vdd vdd clkm sky130_fd_sc_hd__nand2_1
xgatec eval clkb vss vss vdd vdd clkc sky130_fd_sc_hd__nand2_1

* input after each rising edge, as the arrays switch: a priming decision, four small ones of alternating sign,
* then two large ones
vinput input 0 pwl(0 {-small}
+ {at(1)} {-small} {at(1)+edge} {small} {at(2)} {small} {at(2)+edge} {-small}
+ {at(3)} {-small} {at(3)+edge} {small} {at(4)} {small} {at(4)+edge} {-small}
+ {at(5)} {-small} {at(5)+edge} {large} {at(6)} {large} {at(6)+edge} {-large})
ebottomp bottomp_source 0 vol='vcm + v(input)/2'
ebottomn bottomn_source 0 vol='vcm - v(input)/2'
rbottomp bottomp_source bottomp 100
rbottomn bottomn_source bottomn 100

* top plates with the arrays' units and estimated wiring, 1 gohm only sets their level
xarraymp bottomp topp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527
xarraymn bottomn topn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527
rlevelmp topp bottomp 1g
rlevelmn topn bottomn 1g
cwtopp topp vss 20f
cwtopn topn vss 20f
xarraycp bottomp ctopp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=130 mult=130
xarraycn bottomn ctopn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=130 mult=130
rlevelcp ctopp bottomp 1g
rlevelcn ctopn bottomn 1g
cwctopp ctopp vss 5f
cwctopn ctopn vss 5f

* comparators behind their joins, each read by a flip-flop of the logic
xjoinm topp topn eval minp minn vdd vss comparator_join
xmain minp minn clkm qm qmb vddm vss comparator_main
xcapturem clk qm vss vss vdd vdd capturem sky130_fd_sc_hd__dfxtp_1
xjoinc ctopp ctopn eval cinp cinn vdd vss comparator_join
xcoarse cinp cinn clkc qc qcb vddc vss comparator_coarse
xcapturec clk qc vss vss vdd vdd capturec sky130_fd_sc_hd__dfxtp_1

* a decision of 1 mV is a matter of microvolts inside the latch, so the solver works to a tighter tolerance
.option reltol=1e-4
.tran 50p {7*tclk+1n}

.control
save v(vdd) v(clk) v(input) v(qm) v(qc) i(vsupplym) i(vsupplyc)
run
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(vdd) v(clk) v(input) v(qm) v(qc) i(vsupplym) i(vsupplyc)
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
