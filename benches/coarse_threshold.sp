sapquell coarse-threshold bench: coarse and main array thresholds at -448, 256 and 448 lsb
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/sampler.sp
.include circuit/cdac_main.sp
.include circuit/cdac_coarse.sp
.include circuit/reservoir.sp
.include circuit/comparator.sp

* KLU takes about 30% less CPU time than the default solver here
.option klu

.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/36e6}

* after a lead of two cycles in hold, which starts the sampler's boost capacitors charged, nine conversions of
* twelve cycles: c0 to c10 as in a real conversion, then c11 returns the arrays at its falling edge as c17 does;
* the pins move tcq after the rising edge that starts a cycle
.param tlead={2*tclk} tconv={12*tclk} tcq=0.3n edge=100p
.func at(n, k) {tlead+n*tconv+k*tclk+tcq}

* inputs three apiece, 35 mv apart, centred on the converter's thresholds at -448, 256 and 448 lsb at tt
* (-1.064, 0.608 and 1.064 v), so that the crossings of both arrays lie between the outer inputs at every corner.
* The coarse difference is read in the low half of c7 (-448, 448) or c5 (256), where the coarse comparator
* decides on that threshold, and the main difference in the low half of c10, where the first fine decision
* falls, before any fine bit moves
.param outer=1.064 inner=0.608 apart=0.035
.param v0={-outer+apart} v1={-outer} v2={-outer-apart}
.param v3={inner-apart} v4={inner} v5={inner+apart}
.param v6={outer-apart} v7={outer} v8={outer+apart}

* supplies, reference and tester pin as in the benches' fixture, less its clock, which nothing here uses and
* whose edges would cost a third of the run
vdd vdd 0 {vdd}
vss vss 0 0
vref_source vref_far 0 {vref}
rref vref_far vref_mid 100
lref vref_mid vref 1n
rtest vres_test 0 100k
ctest vres_test 0 50p

* input source impedance, as in the fixture
rinp inp vinp 100
rinn inn vinn 100

vinp inp 0 pwl(0 {vcm+v0/2}
+ {at(1,0)} {vcm+v0/2} {at(1,0)+1n} {vcm+v1/2} {at(2,0)} {vcm+v1/2} {at(2,0)+1n} {vcm+v2/2}
+ {at(3,0)} {vcm+v2/2} {at(3,0)+1n} {vcm+v3/2} {at(4,0)} {vcm+v3/2} {at(4,0)+1n} {vcm+v4/2}
+ {at(5,0)} {vcm+v4/2} {at(5,0)+1n} {vcm+v5/2} {at(6,0)} {vcm+v5/2} {at(6,0)+1n} {vcm+v6/2}
+ {at(7,0)} {vcm+v6/2} {at(7,0)+1n} {vcm+v7/2} {at(8,0)} {vcm+v7/2} {at(8,0)+1n} {vcm+v8/2})
vinn inn 0 pwl(0 {vcm-v0/2}
+ {at(1,0)} {vcm-v0/2} {at(1,0)+1n} {vcm-v1/2} {at(2,0)} {vcm-v1/2} {at(2,0)+1n} {vcm-v2/2}
+ {at(3,0)} {vcm-v2/2} {at(3,0)+1n} {vcm-v3/2} {at(4,0)} {vcm-v3/2} {at(4,0)+1n} {vcm-v4/2}
+ {at(5,0)} {vcm-v4/2} {at(5,0)+1n} {vcm-v5/2} {at(6,0)} {vcm-v5/2} {at(6,0)+1n} {vcm-v6/2}
+ {at(7,0)} {vcm-v6/2} {at(7,0)+1n} {vcm-v7/2} {at(8,0)} {vcm-v7/2} {at(8,0)+1n} {vcm-v8/2})

* track in c0 to c3, reservoir isolated in c4 to c8 and back on the reference from c9
vtrk trk 0 pulse(0 {vdd} {at(0,0)} {edge} {edge} {4*tclk-edge} {tconv})
vref_on ref_on 0 pulse({vdd} 0 {at(0,4)} {edge} {edge} {5*tclk-edge} {tconv})
vtsh tsh 0 0

* coarse groups as the logic sets them at the ends of c4, c5 and c6 for the codes that reach each threshold:
* cup0 to cup2 for -448 (conversions 0 to 2), cdn0 alone for 256 (3 to 5), cdn0 to cdn2 for 448 (6 to 8)
vcup0 cup0 0 pwl(0 0
+ {at(0,5)} 0 {at(0,5)+edge} {vdd} {at(0,11.5)} {vdd} {at(0,11.5)+edge} 0
+ {at(1,5)} 0 {at(1,5)+edge} {vdd} {at(1,11.5)} {vdd} {at(1,11.5)+edge} 0
+ {at(2,5)} 0 {at(2,5)+edge} {vdd} {at(2,11.5)} {vdd} {at(2,11.5)+edge} 0)
vcup1 cup1 0 pwl(0 0
+ {at(0,6)} 0 {at(0,6)+edge} {vdd} {at(0,11.5)} {vdd} {at(0,11.5)+edge} 0
+ {at(1,6)} 0 {at(1,6)+edge} {vdd} {at(1,11.5)} {vdd} {at(1,11.5)+edge} 0
+ {at(2,6)} 0 {at(2,6)+edge} {vdd} {at(2,11.5)} {vdd} {at(2,11.5)+edge} 0)
vcup2 cup2 0 pwl(0 0
+ {at(0,7)} 0 {at(0,7)+edge} {vdd} {at(0,11.5)} {vdd} {at(0,11.5)+edge} 0
+ {at(1,7)} 0 {at(1,7)+edge} {vdd} {at(1,11.5)} {vdd} {at(1,11.5)+edge} 0
+ {at(2,7)} 0 {at(2,7)+edge} {vdd} {at(2,11.5)} {vdd} {at(2,11.5)+edge} 0)
vcdn0 cdn0 0 pwl(0 0
+ {at(3,5)} 0 {at(3,5)+edge} {vdd} {at(3,11.5)} {vdd} {at(3,11.5)+edge} 0
+ {at(4,5)} 0 {at(4,5)+edge} {vdd} {at(4,11.5)} {vdd} {at(4,11.5)+edge} 0
+ {at(5,5)} 0 {at(5,5)+edge} {vdd} {at(5,11.5)} {vdd} {at(5,11.5)+edge} 0
+ {at(6,5)} 0 {at(6,5)+edge} {vdd} {at(6,11.5)} {vdd} {at(6,11.5)+edge} 0
+ {at(7,5)} 0 {at(7,5)+edge} {vdd} {at(7,11.5)} {vdd} {at(7,11.5)+edge} 0
+ {at(8,5)} 0 {at(8,5)+edge} {vdd} {at(8,11.5)} {vdd} {at(8,11.5)+edge} 0)
vcdn1 cdn1 0 pwl(0 0
+ {at(6,6)} 0 {at(6,6)+edge} {vdd} {at(6,11.5)} {vdd} {at(6,11.5)+edge} 0
+ {at(7,6)} 0 {at(7,6)+edge} {vdd} {at(7,11.5)} {vdd} {at(7,11.5)+edge} 0
+ {at(8,6)} 0 {at(8,6)+edge} {vdd} {at(8,11.5)} {vdd} {at(8,11.5)+edge} 0)
vcdn2 cdn2 0 pwl(0 0
+ {at(6,7)} 0 {at(6,7)+edge} {vdd} {at(6,11.5)} {vdd} {at(6,11.5)+edge} 0
+ {at(7,7)} 0 {at(7,7)+edge} {vdd} {at(7,11.5)} {vdd} {at(7,11.5)+edge} 0
+ {at(8,7)} 0 {at(8,7)+edge} {vdd} {at(8,11.5)} {vdd} {at(8,11.5)+edge} 0)

* msb units from the end of c7. The logic sets dn below the code and up from it; here the unit between the two
* codes on either side of the threshold stays in its track state, which puts the main array's zero crossing on
* the threshold itself, halfway between the zero crossings of those two codes:
* -448 (codes 0 and 1): unit 0 idle, up1 to up14; 256 (codes 11 and 12): dn0 to dn10, unit 11 idle, up12 to
* up14; 448 (codes 14 and 15): dn0 to dn13, unit 14 idle
vdn0_10 dn0_10 0 pwl(0 0
+ {at(3,8)} 0 {at(3,8)+edge} {vdd} {at(3,11.5)} {vdd} {at(3,11.5)+edge} 0
+ {at(4,8)} 0 {at(4,8)+edge} {vdd} {at(4,11.5)} {vdd} {at(4,11.5)+edge} 0
+ {at(5,8)} 0 {at(5,8)+edge} {vdd} {at(5,11.5)} {vdd} {at(5,11.5)+edge} 0
+ {at(6,8)} 0 {at(6,8)+edge} {vdd} {at(6,11.5)} {vdd} {at(6,11.5)+edge} 0
+ {at(7,8)} 0 {at(7,8)+edge} {vdd} {at(7,11.5)} {vdd} {at(7,11.5)+edge} 0
+ {at(8,8)} 0 {at(8,8)+edge} {vdd} {at(8,11.5)} {vdd} {at(8,11.5)+edge} 0)
vdn11_13 dn11_13 0 pwl(0 0
+ {at(6,8)} 0 {at(6,8)+edge} {vdd} {at(6,11.5)} {vdd} {at(6,11.5)+edge} 0
+ {at(7,8)} 0 {at(7,8)+edge} {vdd} {at(7,11.5)} {vdd} {at(7,11.5)+edge} 0
+ {at(8,8)} 0 {at(8,8)+edge} {vdd} {at(8,11.5)} {vdd} {at(8,11.5)+edge} 0)
vup1_11 up1_11 0 pwl(0 0
+ {at(0,8)} 0 {at(0,8)+edge} {vdd} {at(0,11.5)} {vdd} {at(0,11.5)+edge} 0
+ {at(1,8)} 0 {at(1,8)+edge} {vdd} {at(1,11.5)} {vdd} {at(1,11.5)+edge} 0
+ {at(2,8)} 0 {at(2,8)+edge} {vdd} {at(2,11.5)} {vdd} {at(2,11.5)+edge} 0)
vup12_14 up12_14 0 pwl(0 0
+ {at(0,8)} 0 {at(0,8)+edge} {vdd} {at(0,11.5)} {vdd} {at(0,11.5)+edge} 0
+ {at(1,8)} 0 {at(1,8)+edge} {vdd} {at(1,11.5)} {vdd} {at(1,11.5)+edge} 0
+ {at(2,8)} 0 {at(2,8)+edge} {vdd} {at(2,11.5)} {vdd} {at(2,11.5)+edge} 0
+ {at(3,8)} 0 {at(3,8)+edge} {vdd} {at(3,11.5)} {vdd} {at(3,11.5)+edge} 0
+ {at(4,8)} 0 {at(4,8)+edge} {vdd} {at(4,11.5)} {vdd} {at(4,11.5)+edge} 0
+ {at(5,8)} 0 {at(5,8)+edge} {vdd} {at(5,11.5)} {vdd} {at(5,11.5)+edge} 0)

* front end, arrays and reservoir connected as in the converter; fine bits, C_aux and C_reset stay off
xsampler vinp vinn topp topn ctopp ctopn trk tsh vdd vss sampler

xmain topp topn vinp vinn vres vref trk
+ vss up1_11 up1_11 up1_11 up1_11 up1_11 up1_11 up1_11 up1_11 up1_11 up1_11 up1_11 up12_14 up12_14 up12_14
+ dn0_10 dn0_10 dn0_10 dn0_10 dn0_10 dn0_10 dn0_10 dn0_10 dn0_10 dn0_10 dn0_10 dn11_13 dn11_13 dn11_13 vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vdd vss cdac_main

xcoarse ctopp ctopn vinp vinn vres trk cup0 cup1 cup2 cdn0 cdn1 cdn2 vdd vss cdac_coarse

xreservoir vres vref ref_on vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vdd vss reservoir

* comparators with their clocks held high, in reset, for their input capacitance, joined to their top plates
* as the logic joins them: the coarse one in c4 to c7 and the main one from c10
vjoinc joinc 0 pulse(0 {vdd} {at(0,4)} {edge} {edge} {4*tclk-edge} {tconv})
vjoinm joinm 0 pulse(0 {vdd} {at(0,10)} {edge} {edge} {2*tclk-edge} {tconv})
xjoinm topp topn joinm cinp cinn vdd vss comparator_join
xjoinc ctopp ctopn joinc ccinp ccinn vdd vss comparator_join
xcmpm cinp cinn vdd cmpm cmpmb vdd vss comparator_main
xcmpc ccinp ccinn vdd cmpc cmpcb vdd vss comparator_coarse

* estimated wiring, as in the converter
cwtopp topp vss 20f
cwtopn topn vss 20f
cwctopp ctopp vss 5f
cwctopn ctopn vss 5f
cwvres vres vss 150f
cwvref vref vss 300f

.tran 1n {at(9,0)} 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata coarse.txt v(trk) v(inp) v(inn) v(topp) v(topn) v(ctopp) v(ctopn) v(vres) v(vref)
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
