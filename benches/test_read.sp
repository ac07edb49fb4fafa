reservoir test follower reading and park droop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/reservoir.sp
.include circuit/test_follower.sp
.param vdd=1.8
* The default gmin of 1 pS across every junction would push about 30 pA into vres, more than the
* junction leakage at ff_hot, so it is lowered for the droop figure. Device bypass, which the other benches
* use, let the full C_aux copy drift by 1 mV over the park, so it is off here.
.option noinit gmin=1e-15 bypass=0
.param edge=100p
.param bias=20u

vsupply vdd 0 {vdd}
vground vss 0 0
vtest test_en 0 {vdd}

vsource0 vref_source0 0 1.2
rsource0 vref_source0 vref_mid0 100
lsource0 vref_mid0 vref0 1n
vsource1 vref_source1 0 1.2
rsource1 vref_source1 vref_mid1 100
lsource1 vref_mid1 vref1 1n
vsource2 vref_source2 0 1.2
rsource2 vref_source2 vref_mid2 100
lsource2 vref_mid2 vref2 1n

* logic: track until 1 us, then ref_on drops and C_aux joins for a 4096-cycle park
vref_on ref_on 0 pwl 0 {vdd} 1u {vdd} {1u+edge} 0
vaux aux 0 pwl 0 0 1.01u 0 {1.01u+edge} {vdd}

* tester: bias sink and pin load
isink0 vres_test0 0 {bias}
cpin0 vres_test0 0 50p
isink1 vres_test1 0 {bias}
cpin1 vres_test1 0 50p
isink2 vres_test2 0 {bias}
cpin2 vres_test2 0 50p

* C_aux codes 0, 256 and 511
xzero vres0 vref0 ref_on vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vdd vss reservoir
xfollower0 vres0 test_en vres_test0 vdd vss test_follower
xmid vres1 vref1 ref_on vss vss vss vss vss vss vss vss aux vss vss vss vss
+ vss vss vdd vss reservoir
xfollower1 vres1 test_en vres_test1 vdd vss test_follower
xfull vres2 vref2 ref_on aux aux aux aux aux aux aux aux aux vss vss vss vss
+ vss vss vdd vss reservoir
xfollower2 vres2 test_en vres_test2 vdd vss test_follower

.control
set num_threads=1
save v(vres0) v(vres1) v(vres2) v(vres_test0) v(vres_test1) v(vres_test2)
* Steps of 100 ns agree with 20 ns and 50 ns within a few microvolts. Runs at 10 ns with the
* default tolerances drift by about 0.5 mV over the park, so reltol must be tightened if the step is cut.
tran 100n 116u

* track reading before the drop, park reading at the end of the 113.8 us park
* A failed measure keeps its old value, so each one is preset to an absurd value that fails the figure.
let read_error_mv = 0
let droop_mv = 0
foreach copy 0 1 2
  let pin_offset = v(vres_test$copy)-v(vres$copy)
  let offset_track = 1e6
  let offset_park = -1e6
  let vres_settled = 1e6
  let vres_track = 1e6
  let vres_park = -1e6
  meas tran offset_track find pin_offset at=0.99u
  meas tran offset_park find pin_offset at=114.81u
  meas tran vres_track find v(vres$copy) at=0.99u
  meas tran vres_settled find v(vres$copy) at=3u
  meas tran vres_park find v(vres$copy) at=114.81u

  let drop_mv = 1000*(vres_track-vres_park)
  let error_mv = 1000*(offset_track-offset_park)
  let copy_droop_mv = 1000*(vres_settled-vres_park)
  echo copy $copy drop $&drop_mv mV, reading error $&error_mv mV, droop $&copy_droop_mv mV
  if abs(error_mv) > read_error_mv
    let read_error_mv = abs(error_mv)
  end
  if abs(copy_droop_mv) > droop_mv
    let droop_mv = abs(copy_droop_mv)
  end
end

print read_error_mv
print droop_mv
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
