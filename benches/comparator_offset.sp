comparator offset from the kit mismatch models, ramp search over fixed seeds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/comparator.sp

.param vdd=1.8 vcm=0.53
.param period=27.8n cycles=75
.param span_main=15m span_coarse=24m

* one comparator on its floating top plates, driven through the array from the bottom plates
.subckt main_cell bp bn clk q vdd difference
xarrayp bp tp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527
xarrayn bn tn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527
rleakp tp bp 1g
rleakn tn bn 1g
xcomparator tp tn clk q qb vdd 0 comparator_main
xload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
esense difference 0 tp tn 1
.ends main_cell

.subckt coarse_cell bp bn clk q vdd difference
xarrayp bp tp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=132 mult=132
xarrayn bn tn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=132 mult=132
rleakp tp bp 1g
rleakn tn bn 1g
xcomparator tp tn clk q qb vdd 0 comparator_coarse
xload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
esense difference 0 tp tn 1
.ends coarse_cell

vsupply vdd 0 {vdd}
vclock clk 0 pulse({vdd} 0 {period/2} 0.1n 0.1n {period/2-0.1n} {period})

* differential ramps, one step a cycle
vrampm rampm 0 pwl(0 {-span_main} {cycles*period} {span_main})
vrampc rampc 0 pwl(0 {-span_coarse} {cycles*period} {span_coarse})
ebmp bmp 0 vol='vcm + v(rampm)/2'
ebmn bmn 0 vol='vcm - v(rampm)/2'
ebcp bcp 0 vol='vcm + v(rampc)/2'
ebcn bcn 0 vol='vcm - v(rampc)/2'

* 20 comparators of each kind
xmain0 bmp bmn clk qm0 vdd dm0 main_cell
xmain1 bmp bmn clk qm1 vdd dm1 main_cell
xmain2 bmp bmn clk qm2 vdd dm2 main_cell
xmain3 bmp bmn clk qm3 vdd dm3 main_cell
xmain4 bmp bmn clk qm4 vdd dm4 main_cell
xmain5 bmp bmn clk qm5 vdd dm5 main_cell
xmain6 bmp bmn clk qm6 vdd dm6 main_cell
xmain7 bmp bmn clk qm7 vdd dm7 main_cell
xmain8 bmp bmn clk qm8 vdd dm8 main_cell
xmain9 bmp bmn clk qm9 vdd dm9 main_cell
xmain10 bmp bmn clk qm10 vdd dm10 main_cell
xmain11 bmp bmn clk qm11 vdd dm11 main_cell
xmain12 bmp bmn clk qm12 vdd dm12 main_cell
xmain13 bmp bmn clk qm13 vdd dm13 main_cell
xmain14 bmp bmn clk qm14 vdd dm14 main_cell
xmain15 bmp bmn clk qm15 vdd dm15 main_cell
xmain16 bmp bmn clk qm16 vdd dm16 main_cell
xmain17 bmp bmn clk qm17 vdd dm17 main_cell
xmain18 bmp bmn clk qm18 vdd dm18 main_cell
xmain19 bmp bmn clk qm19 vdd dm19 main_cell
xcoarse0 bcp bcn clk qc0 vdd dc0 coarse_cell
xcoarse1 bcp bcn clk qc1 vdd dc1 coarse_cell
xcoarse2 bcp bcn clk qc2 vdd dc2 coarse_cell
xcoarse3 bcp bcn clk qc3 vdd dc3 coarse_cell
xcoarse4 bcp bcn clk qc4 vdd dc4 coarse_cell
xcoarse5 bcp bcn clk qc5 vdd dc5 coarse_cell
xcoarse6 bcp bcn clk qc6 vdd dc6 coarse_cell
xcoarse7 bcp bcn clk qc7 vdd dc7 coarse_cell
xcoarse8 bcp bcn clk qc8 vdd dc8 coarse_cell
xcoarse9 bcp bcn clk qc9 vdd dc9 coarse_cell
xcoarse10 bcp bcn clk qc10 vdd dc10 coarse_cell
xcoarse11 bcp bcn clk qc11 vdd dc11 coarse_cell
xcoarse12 bcp bcn clk qc12 vdd dc12 coarse_cell
xcoarse13 bcp bcn clk qc13 vdd dc13 coarse_cell
xcoarse14 bcp bcn clk qc14 vdd dc14 coarse_cell
xcoarse15 bcp bcn clk qc15 vdd dc15 coarse_cell
xcoarse16 bcp bcn clk qc16 vdd dc16 coarse_cell
xcoarse17 bcp bcn clk qc17 vdd dc17 coarse_cell
xcoarse18 bcp bcn clk qc18 vdd dc18 coarse_cell
xcoarse19 bcp bcn clk qc19 vdd dc19 coarse_cell

.control
set num_threads=1
let sum_main = 0
let square_main = 0
let count_main = 0
let sum_coarse = 0
let square_coarse = 0
let count_coarse = 0
let failures = 0

* every seed draws new devices for all 40 comparators
foreach seed 1 2
  setseed $seed
  mc_source
  save clk vdd qm0 dm0 qm1 dm1 qm2 dm2 qm3 dm3 qm4 dm4 qm5 dm5 qm6 dm6 qm7 dm7 qm8 dm8 qm9 dm9 qm10 dm10 qm11 dm11 qm12 dm12 qm13 dm13 qm14 dm14 qm15 dm15 qm16 dm16 qm17 dm17 qm18 dm18 qm19 dm19 qc0 dc0 qc1 dc1 qc2 dc2 qc3 dc3 qc4 dc4 qc5 dc5 qc6 dc6 qc7 dc7 qc8 dc8 qc9 dc9 qc10 dc10 qc11 dc11 qc12 dc12 qc13 dc13 qc14 dc14 qc15 dc15 qc16 dc16 qc17 dc17 qc18 dc18 qc19 dc19
  tran 0.2n 2.1u
  meas tran supply find v(vdd) at=1n
  let half = supply/2

* q first rises in the cycle whose input passes the threshold, read on the top plates at that clock edge
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let rise = -1
    meas tran rise when v(qm$index)=$&half rise=1 td=50n
    if rise > 0
      let edge = floor((rise - 13.9n)/27.8n)*27.8n + 13.95n
      meas tran threshold find v(dm$index) at=$&edge
      let sum_main = sum_main + threshold
      let square_main = square_main + threshold^2
      let count_main = count_main + 1
    else
      let failures = failures + 1
    end
  end

  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let rise = -1
    meas tran rise when v(qc$index)=$&half rise=1 td=50n
    if rise > 0
      let edge = floor((rise - 13.9n)/27.8n)*27.8n + 13.95n
      meas tran threshold find v(dc$index) at=$&edge
      let sum_coarse = sum_coarse + threshold
      let square_coarse = square_coarse + threshold^2
      let count_coarse = count_coarse + 1
    else
      let failures = failures + 1
    end
  end
end

let mean_main = sum_main/count_main
let mean_coarse = sum_coarse/count_coarse
let sigma_main = sqrt((square_main - count_main*mean_main^2)/(count_main - 1))
let sigma_coarse = sqrt((square_coarse - count_coarse*mean_coarse^2)/(count_coarse - 1))
let offset_main_sigma_mv = sigma_main*1000
let offset_main_mean_mv = mean_main*1000
let offset_coarse_sigma_mv = sigma_coarse*1000
let offset_coarse_mean_mv = mean_coarse*1000
let offset_samples = count_main + count_coarse
let offset_failures = failures
print offset_main_sigma_mv offset_main_mean_mv offset_coarse_sigma_mv offset_coarse_mean_mv offset_samples offset_failures
.endc
.end
