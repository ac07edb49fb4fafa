reservoir hand-over settling from a 30 mV drop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/reservoir.sp
.param vdd=1.8 vref=1.2
.option noinit
.param edge=100p
.param t_release=5n
.param t_join=10n
.param t_handover=37.8n

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vsource vref_source 0 {vref}
rsource vref_source vref_mid 100
lsource vref_mid vref 1n

* logic: ref_on drops at c4, C_aux code 320 joins at c8, ref_on returns at c9
* The pins are driven by kit inverters, as the control drives them, so the sources are inverted.
vref_off ref_off 0 pwl 0 0 {t_release} 0 {t_release+edge} {vdd}
+ {t_handover} {vdd} {t_handover+edge} 0
vaux_low aux_low 0 pwl 0 {vdd} {t_join} {vdd} {t_join+edge} 0
xref_driver ref_off vss vss vdd vdd ref_on sky130_fd_sc_hd__inv_2
xaux_driver aux_low vss vss vdd vdd aux_high sky130_fd_sc_hd__inv_2

xdut vres vref ref_on vss vss vss vss vss vss aux_high vss aux_high vss vss vss vss
+ vss vss vdd vss reservoir

.control
set num_threads=1
save v(vres) v(vref) v(vref_source)
tran 20p 67n

* ngspice keeps seven digits of a measure, so the residues are measured as differences
meas tran vres_start find v(vres) at=4.9n
meas tran vres_released find v(vres) at=9.9n
meas tran vres_dropped find v(vres) at=37.7n
let residue_wave = v(vres)-v(vref)
let source_residue_wave = v(vres)-v(vref_source)
meas tran residue find residue_wave at=65.6n
meas tran source_residue find source_residue_wave at=65.6n

let release_step_mv = 1000*(vres_released-vres_start)
let handover_step_mv = 1000*(vres_released-vres_dropped)
let settle_residue_mv = 1000*abs(residue)
let settle_source_residue_mv = 1000*abs(source_residue)
print release_step_mv
print handover_step_mv
print settle_residue_mv
print settle_source_residue_mv
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
