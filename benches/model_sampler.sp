sapquell model: held top plates of the sampler for a -1 dbfs sine near nyquist, coherently sampled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/sampler.sp

.param vdd=1.8 vcm=0.6
.param period=500n track=111.2n edge=100p
* 756 mv rms differential, 15 periods in 32 samples at 2 ms/s
.param amplitude={0.756*sqrt(2)}
.param fin={15/(32*period)}
* top-plate capacitance in units, replaced by the measured one at each corner
.param main_units=538 coarse_units=133

vdd vdd 0 {vdd}
vss vss 0 0
vamplitude amplitude 0 {amplitude}

* input through the fixture's source impedance
vsignp sigp 0 sin({vcm} {amplitude/2} {fin})
vsignn sign 0 sin({vcm} {-amplitude/2} {fin})
rinp sigp vinp 100
rinn sign vinn 100

* track in c0 to c3 of every conversion
vtrk trk 0 pulse(0 {vdd} 0 {edge} {edge} {track-edge} {period})
vtsh tsh 0 0

xsampler vinp vinn topp topn ctopp ctopn trk tsh vdd vss sampler

* arrays as seen from the top plates
xarrayp topp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={main_units} mult={main_units}
xarrayn topn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={main_units} mult={main_units}
xcoarsep ctopp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={coarse_units} mult={coarse_units}
xcoarsen ctopn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={coarse_units} mult={coarse_units}

* Gear integration, because the trapezoidal rule rang on the small switch nodes after every edge of trk and
* understated the third harmonic by 6 dB at any step
.option method=gear

.control
set num_threads=1
save topp topn amplitude
tran 0.5n 16.5u
let held_main = v(topp)-v(topn)
let amplitude_v = v(amplitude)[0]
echo amplitude_v = $&amplitude_v

* held value 5 ns after the track edge (500n is the period), first conversion dropped
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let at = ($k + 1)*500n + 111.2n + 5n
  meas tran held find held_main at=$&at
  echo held_$k = $&held
end
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
