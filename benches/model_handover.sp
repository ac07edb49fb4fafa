sapquell model: reservoir drop after the msb switch and what the hand-over leaves of it at each fine decision
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/reservoir.sp

.param vdd=1.8 vref=1.2
.param tclk={1/36e6} tcq=0.3n edge=100p

* supplies and reference as in the benches' fixture
vdd vdd 0 {vdd}
vss vss 0 0
vref_source vref_far 0 {vref}
rref vref_far vref_mid 100
lref vref_mid vref 1n

* vres isolated in c4 to c8 and back on vref from c9
vref_on ref_on 0 pwl(0 {vdd} {4*tclk+tcq} {vdd} {4*tclk+tcq+edge} 0 {9*tclk+tcq} 0 {9*tclk+tcq+edge} {vdd})

* The msb draw is stood in for by 240 units of C_aux joining discharged at c8, 15 C_h as in the first-order
* charge of the msb switch, and they stay on vres through the fine search as C_aux does.
vlow low 0 0
vmsb msb 0 pwl(0 0 {8*tclk+tcq} 0 {8*tclk+tcq+edge} {vdd})
xreservoir vres vref ref_on low low low low msb msb msb msb low low low low low low low vdd vss reservoir

* msb halves on vres, seen through the top plates, and estimated wiring as in the converter
xmsbhalves vres vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=480 mult=480
cwvres vres vss 150f
cwvref vref vss 300f

* no device bypass, because vres floats through c4 to c8
.option bypass=0

.control
set num_threads=1
save vres vref vref_far
tran 0.1n 500n
let residue = v(vres) - v(vref_far)
let pin = v(vref) - v(vref_far)

* end of c8, then the falling edge of each of c10 to c16, where a fine decision starts
let at = 9/36e6 - 0.2n
meas tran drop find residue at=$&at
echo drop_v = $&drop
foreach k 0 1 2 3 4 5 6
  let at = (10.5 + $k)/36e6
  meas tran left find residue at=$&at
  echo vres_$k = $&left
  meas tran left find pin at=$&at
  echo vref_$k = $&left
end
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
