comparator noise estimate from the linearised integration phase, and input capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/comparator.sp

* KLU, which the configuration selects, has no noise analysis, and device bypass can leave an operating point
* with the logic at mid-supply
.option sparse bypass=0

.param vdd=1.8 vcm=0.53 period=27.8n

vsupply vdd 0 {vdd}
vclock clk 0 pulse({vdd} 0 {period/2} 0.1n 0.1n {period/2-0.1n} {period})
vlow low 0 0
vhigh high 0 {vdd}

* free-running copies give the integration window
vfreep freep 0 {vcm+0.55m}
vfreen freen 0 {vcm-0.55m}
xfreemain freep freen clk fqm fqbm vdd 0 comparator_main
xfreecoarse freep freen clk fqc fqbc vdd 0 comparator_coarse
xloadm fqm 0 0 vdd vdd fqml sky130_fd_sc_hd__inv_1
xloadc fqc 0 0 vdd vdd fqcl sky130_fd_sc_hd__inv_1

* frozen copies, clock low and the pair drains held at their mid-window voltage
* the holding sources carry the pair currents, so their difference is the integrated signal
vinm dm 0 dc 0 ac 1
eimp imp 0 vol='vcm + v(dm)/2'
eimn imn 0 vol='vcm - v(dm)/2'
xlinmain imp imn low lqm lqbm vdd 0 comparator_main
vholdmp xlinmain.xp 0 0.8
vholdmn xlinmain.xn 0 0.8
hsensem outm 0 poly(2) vholdmp vholdmn 0 1e4 -1e4

vinc dcs 0 dc 0 ac 1
eicp icp 0 vol='vcm + v(dcs)/2'
eicn icn 0 vol='vcm - v(dcs)/2'
xlincoarse icp icn low lqc lqbc vdd 0 comparator_coarse
vholdcp xlincoarse.xp 0 0.8
vholdcn xlincoarse.xn 0 0.8
hsensec outc 0 poly(2) vholdcp vholdcn 0 1e4 -1e4

* input capacitance in reset (clock high), the state of the top plate while the array settles
vcapm capm 0 dc {vcm} ac 1
vrefm refm 0 {vcm}
xcapmain capm refm high cqm cqbm vdd 0 comparator_main
vcapc capc 0 dc {vcm} ac 1
vrefc refc 0 {vcm}
xcapcoarse capc refc high cqc cqbc vdd 0 comparator_coarse

* and in the integration phase, drains held as for the noise
vintm intm 0 dc {vcm} ac 1
xintmain intm refm low iqm iqbm vdd 0 comparator_main
vholdim xintmain.xp 0 0.8
vholdin xintmain.xn 0 0.8
vintc intc 0 dc {vcm} ac 1
xintcoarse intc refc low iqc iqbc vdd 0 comparator_coarse
vholdic xintcoarse.xp 0 0.8
vholdid xintcoarse.xn 0 0.8

.control
set num_threads=1

* window from the pair drains leaving ground to the outputs reaching vdd/4, near the nmos latch threshold
tran 10p 30n
meas tran supply find v(clk) at=1n
let quarter = supply/4

let drains = (v(xfreemain.xp) + v(xfreemain.xn))/2
let outputs = (v(xfreemain.outp) + v(xfreemain.outn))/2
meas tran start when drains=0.05 rise=1
meas tran stop when outputs=$&quarter rise=1
let middle = (start + stop)/2
meas tran drain_middle find drains at=$&middle
let window_main_ns = (stop - start)*1e9
set drain_main = $&drain_middle

let drains = (v(xfreecoarse.xp) + v(xfreecoarse.xn))/2
let outputs = (v(xfreecoarse.outp) + v(xfreecoarse.outn))/2
meas tran start when drains=0.05 rise=1
meas tran stop when outputs=$&quarter rise=1
let middle = (start + stop)/2
meas tran drain_middle find drains at=$&middle
let window_coarse_ns = (stop - start)*1e9
set drain_coarse = $&drain_middle
print window_main_ns window_coarse_ns

alter vholdmp dc = $drain_main
alter vholdmn dc = $drain_main
alter vholdcp dc = $drain_coarse
alter vholdcn dc = $drain_coarse
alter vholdim dc = $drain_main
alter vholdin dc = $drain_main
alter vholdic dc = $drain_coarse
alter vholdid dc = $drain_coarse

* integration over the window weights the noise density with sinc^2
noise v(outm) vinm dec 20 1k 1T
setplot noise1
let x = pi*frequency*tran1.window_main_ns*1e-9
let density = inoise_spectrum^2*(sin(x)/x)^2
let total = integ(density)
let noise_main_mv = 1000*sqrt(total[length(total)-1])
print noise_main_mv

noise v(outc) vinc dec 20 1k 1T
setplot noise3
let x = pi*frequency*tran1.window_coarse_ns*1e-9
let density = inoise_spectrum^2*(sin(x)/x)^2
let total = integ(density)
let noise_coarse_mv = 1000*sqrt(total[length(total)-1])
print noise_coarse_mv

* 1 MHz is far below every pole of the input
ac lin 1 1meg 1meg
let cin_reset_main_ff = -1e15*imag(i(vcapm))/(2*pi*1e6)
let cin_reset_coarse_ff = -1e15*imag(i(vcapc))/(2*pi*1e6)
let cin_integration_main_ff = -1e15*imag(i(vintm))/(2*pi*1e6)
let cin_integration_coarse_ff = -1e15*imag(i(vintc))/(2*pi*1e6)
print cin_reset_main_ff cin_integration_main_ff cin_reset_coarse_ff cin_integration_coarse_ff
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
