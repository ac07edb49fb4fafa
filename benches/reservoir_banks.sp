reservoir C_aux and C_reset bank charge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/reservoir.sp
.param vdd=1.8
* no device bypass, because with it an operating point can settle with the logic at mid-supply
.option noinit bypass=0
.param edge=100p

* kit values of the unit and of C_ref at this corner, read back as source values
.param unit_kit={sw_cap_mim_ca*(1+sw_cap_mim_dw*1e6)*(1+sw_cap_mim_dw*1e6)}
.param cref_kit={40*sw_cap_mim_ca*(19.85+sw_cap_mim_dw*1e6)*(19.85+sw_cap_mim_dw*1e6)}
vunit unit_kit 0 {unit_kit*1e15}
vcref cref_kit 0 {cref_kit*1e12}

vsupply vdd 0 {vdd}
vground vss 0 0

* one reference path a copy, so that no copy sees another
vsource0 vref_source0 0 1.2
rsource0 vref_source0 vref_mid0 100
lsource0 vref_mid0 vref0 1n
vsource1 vref_source1 0 1.2
rsource1 vref_source1 vref_mid1 100
lsource1 vref_mid1 vref1 1n
vsource2 vref_source2 0 1.2
rsource2 vref_source2 vref_mid2 100
lsource2 vref_mid2 vref2 1n

* logic: ref_on drops at 5 ns, C_aux joins at 10 ns and leaves at 40 ns, C_reset 15 joins at 60 ns
vref_on ref_on 0 pwl 0 {vdd} 5n {vdd} {5n+edge} 0
vaux aux 0 pwl 0 0 10n 0 {10n+edge} {vdd} 40n {vdd} {40n+edge} 0
vrst rst 0 pwl 0 0 60n 0 {60n+edge} {vdd}

* open test pins
rpin0 vres_test0 0 1g
rpin1 vres_test1 0 1g
rpin2 vres_test2 0 1g
rpin3 vres_test3 0 1g

* code 0 with C_reset 15 later, code 255, code 511
xzero vres0 vref0 ref_on vss vss vss vss vss vss vss vss vss rst rst rst rst
+ vss vss vdd vss reservoir
xmid vres1 vref1 ref_on aux aux aux aux aux aux aux aux vss vss vss vss vss
+ vss vss vdd vss reservoir
xfull vres2 vref2 ref_on aux aux aux aux aux aux aux aux aux vss vss vss vss
+ vss vss vdd vss reservoir

* idle copy for the capacitance on vres, biased through 10 Mohm
vref3 vref3 0 1.2
vbias vbias 0 1.2
rbias vbias vres3 10meg
iprobe 0 vres3 dc 0 ac 1
xidle vres3 vref3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vdd vss reservoir

.control
set num_threads=1

op
set unit_value = $&v(unit_kit)
set cref_value = $&v(cref_kit)

* capacitance of the idle node from its admittance at 1 MHz
ac lin 1 1meg 1meg
let admittance = real(imag(1/v(vres3)))
set admittance_value = $&admittance

save v(vres0) v(vres1) v(vres2)
tran 100p 82n
let unit_ff = $unit_value
let cref_pf = $cref_value
let vres_cap_pf = 1e12*$admittance_value/(2*pi*1e6)
let vres_parasitic_ff = 1000*(vres_cap_pf-cref_pf)

* seven digits of a measure are enough here, because every figure is a difference of millivolts
meas tran zero_before find v(vres0) at=9.9n
meas tran zero_after find v(vres0) at=37.8n
meas tran mid_before find v(vres1) at=9.9n
meas tran mid_after find v(vres1) at=37.8n
meas tran mid_late find v(vres1) at=59.9n
meas tran mid_end find v(vres1) at=80n
meas tran full_before find v(vres2) at=9.9n
meas tran full_after find v(vres2) at=37.8n
meas tran full_left find v(vres2) at=59.9n
meas tran reset_before find v(vres0) at=59.9n
meas tran reset_after find v(vres0) at=80n

* drops against the code 0 copy, which carries the same release and leakage
let baseline = zero_before-zero_after
let aux_drop_zero_mv = 1000*baseline
let aux_drop_mid_mv = 1000*(mid_before-mid_after-baseline)
let aux_drop_full_mv = 1000*(full_before-full_after-baseline)
let aux_ideal_mid_mv = 1000*mid_before*255*unit_ff/(1000*vres_cap_pf+255*unit_ff)
let aux_ideal_full_mv = 1000*full_before*511*unit_ff/(1000*vres_cap_pf+511*unit_ff)
let aux_ratio_mid = aux_drop_mid_mv/aux_ideal_mid_mv
let aux_ratio_full = aux_drop_full_mv/aux_ideal_full_mv

* charge taken from the reservoir node, per unit
let aux_unit_mid_fc = vres_cap_pf*aux_drop_mid_mv/255
let aux_unit_fc = vres_cap_pf*aux_drop_full_mv/511
let aux_unit_effective_ff = aux_unit_fc/full_after

* the top plates keep their charge when they leave, so vres moves by injection only
let aux_leave_mv = 1000*(full_left-full_after)

let reset_drop_mv = 1000*(reset_before-reset_after-(mid_late-mid_end))
let reset_unit_fc = vres_cap_pf*reset_drop_mv/15

print unit_ff
print cref_pf
print vres_cap_pf
print vres_parasitic_ff
print aux_drop_zero_mv
print aux_drop_mid_mv
print aux_ideal_mid_mv
print aux_ratio_mid
print aux_drop_full_mv
print aux_ideal_full_mv
print aux_ratio_full
print aux_unit_mid_fc
print aux_unit_fc
print aux_unit_effective_ff
print aux_leave_mv
print reset_drop_mv
print reset_unit_fc
.endc
.end
