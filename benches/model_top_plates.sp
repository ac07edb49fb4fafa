sapquell model: unit capacitor and the capacitance of the main and coarse top plates during a conversion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/sampler.sp
.include ../circuit/cdac_main.sp
.include ../circuit/cdac_coarse.sp
.include ../circuit/comparator.sp

.param vdd=1.8 vref=1.2 vcm=0.6

* no device bypass, because with it the operating point at ff, -20 C, 1.7 V settled with the logic at
* mid-supply and took 57 fF off the main top plates
.option bypass=0

vdd vdd 0 {vdd}
vss vss 0 0
vreference vref 0 {vref}
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}

* hold, every group in its track state, comparators in reset behind open joins
vtrk trk 0 0
vtsh tsh 0 0
vlow low 0 0

xsampler vinp vinn topp topn ctopp ctopn trk tsh vdd vss sampler
xmain topp topn vinp vinn vref vref trk
+ low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low vdd vss cdac_main
xcoarse ctopp ctopn vinp vinn vref trk low low low low low low vdd vss cdac_coarse
xjoinm topp topn low minp minn vdd vss comparator_join
xcmpm minp minn vdd qm qmb vdd vss comparator_main
xjoinc ctopp ctopn low cinp cinn vdd vss comparator_join
xcmpc cinp cinn vdd qc qcb vdd vss comparator_coarse

* estimated wiring, as in the converter
cwtopp topp vss 20f
cwtopn topn vss 20f
cwctopp ctopp vss 5f
cwctopn ctopn vss 5f

* differential drive of each pair of top plates from the input common mode
vdrivemp topp 0 dc {vcm} ac 1
vdrivemn topn 0 dc {vcm} ac 1 180
vdrivecp ctopp 0 dc {vcm} ac 1
vdrivecn ctopn 0 dc {vcm} ac 1 180

* one unit alone
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mult=1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let unit_ff = -1e15*imag(i(vunit))/omega
let main_p_ff = -1e15*imag(i(vdrivemp))/omega
let main_n_ff = 1e15*imag(i(vdrivemn))/omega
let coarse_p_ff = -1e15*imag(i(vdrivecp))/omega
let coarse_n_ff = 1e15*imag(i(vdrivecn))/omega
print unit_ff main_p_ff main_n_ff coarse_p_ff coarse_n_ff
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
