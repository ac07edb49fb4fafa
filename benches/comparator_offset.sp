sapquell comparator offset bench: main and coarse thresholds on their top plates, joined as in a conversion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/comparator.sp

.param vdd=1.8 vcm=0.53
.param tclk={1/36e6} edge=100p

vdd vdd 0 {vdd}
vss vss 0 0

* clock through a kit inverter, high at first so that both comparators start in reset, low from half a cycle
vclock clock_in 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2

* joined at the operating point, then ceval and meval fall and rise again as at the start of a search
* The gates then start from the top plates' level, as they are left by the previous join, and not from the
* level that leakage gives them at the operating point.
vjoin join_in 0 pwl(0 0 0.3n 0 {0.3n+edge} {vdd} 2.3n {vdd} {2.3n+edge} 0)
xjoindrive join_in vss vss vdd vdd eval sky130_fd_sc_hd__inv_1
xgatem eval clkb vss vss vdd vdd clkm sky130_fd_sc_hd__nand2_1
xgatec eval clkb vss vss vdd vdd clkc sky130_fd_sc_hd__nand2_1

* top plates with the arrays' units and estimated wiring
* The input is held on the bottom plates, and 1 gohm sets each top plate to its bottom plate at the operating
* point, so the top-plate difference before the join equals the input.
vmainp mainp_source 0 dc {vcm}
vmainn mainn_source 0 dc {vcm}
rmainp mainp_source mainp 100
rmainn mainn_source mainn 100
xarraymp mainp topp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527
xarraymn mainn topn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527
rlevelmp topp mainp 1g
rlevelmn topn mainn 1g
cwtopp topp vss 20f
cwtopn topn vss 20f

vcoarsep coarsep_source 0 dc {vcm}
vcoarsen coarsen_source 0 dc {vcm}
rcoarsep coarsep_source coarsep 100
rcoarsen coarsen_source coarsen 100
xarraycp coarsep ctopp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=130 mult=130
xarraycn coarsen ctopn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=130 mult=130
rlevelcp ctopp coarsep 1g
rlevelcn ctopn coarsen 1g
cwctopp ctopp vss 5f
cwctopn ctopn vss 5f

* comparators behind their joins, each loaded by a logic input
xjoinm topp topn eval minp minn vdd vss comparator_join
xmain minp minn clkm qm qmb vdd vss comparator_main
xloadm qm vss vss vdd vdd qml sky130_fd_sc_hd__inv_1
xjoinc ctopp ctopn eval cinp cinn vdd vss comparator_join
xcoarse cinp cinn clkc qc qcb vdd vss comparator_coarse
xloadc qc vss vss vdd vdd qcl sky130_fd_sc_hd__inv_1

* At the default tolerance the solver's error decided inputs of a millivolt and moved a coarse threshold by up
* to 9 mV, so the bench runs ten times tighter.
.option reltol=1e-4

* one decision a trial, read late in the low half of the clock
.tran 0.2n 20n

.control
save v(qm) v(qc) v(vdd)
let vcm = 0.53
let range = 40m
let low_main = -range
let high_main = range
let low_coarse = -range
let high_coarse = range

* bisection of both thresholds at once, each trial from its own operating point
echo "trial supply main_mv main_q coarse_mv coarse_q" > offset.txt
let trial = 0
repeat 8
  let input_main = (low_main + high_main)/2
  let input_coarse = (low_coarse + high_coarse)/2
  let level = vcm + input_main/2
  alter vmainp dc = $&level
  let level = vcm - input_main/2
  alter vmainn dc = $&level
  let level = vcm + input_coarse/2
  alter vcoarsep dc = $&level
  let level = vcm - input_coarse/2
  alter vcoarsen dc = $&level
  run
  meas tran supply find v(vdd) at=19.5n
  meas tran main_q find v(qm) at=19.5n
  meas tran coarse_q find v(qc) at=19.5n
  let main_mv = input_main*1000
  let coarse_mv = input_coarse*1000
  echo "$&trial $&supply $&main_mv $&main_q $&coarse_mv $&coarse_q" >> offset.txt
  if main_q gt supply/2
    let high_main = input_main
  else
    let low_main = input_main
  end
  if coarse_q gt supply/2
    let high_coarse = input_coarse
  else
    let low_coarse = input_coarse
  end
  let trial = trial + 1
  destroy $curplot
end
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
