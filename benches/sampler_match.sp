sampler time constants, main against coarse, and settling of a full-scale step in track
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/sampler.sp

.param vdd=1.8 vcm=0.6 slope=20m
.param period=500n track=111.2n

vsupply vdd 0 {vdd}

* first conversion: full-scale step from the held value, second: ramp through the range
vsignp sigp 0 pwl(0 1.2 400n 1.2 400.1n 0 520n 0 560n 0.2 600n {0.2+40n*slope/1n} 700n {0.2+40n*slope/1n})
vsignn sign 0 pwl(0 0 400n 0 400.1n 1.2 520n 1.2 560n 1.0 600n {1.0-40n*slope/1n} 700n {1.0-40n*slope/1n})
rsourcep sigp vinp 100
rsourcen sign vinn 100

vtrack trk 0 pulse(0 {vdd} 0 100p 100p {track-100p} {period})
vshort tsh 0 0

xarrayp topp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=563 mult=563
xarrayn topn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=563 mult=563
xcoarsep ctopp 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=140 mult=140
xcoarsen ctopn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=140 mult=140

xsampler vinp vinn topp topn ctopp ctopn trk tsh vdd 0 sampler

.control
set num_threads=1
tran 20p 620n
let error_p = v(topp)-v(sigp)
let error_cp = v(ctopp)-v(sigp)
let error_n = v(topn)-v(sign)
let error_cn = v(ctopn)-v(sign)

* error left at the end of the second track phase after a 1.2 V step on each side
let settle_error_mv = 0
foreach node error_p error_cp error_n error_cn
  meas tran left find $node at=611n
  if abs(left) > settle_error_mv/1000
    let settle_error_mv = 1000*abs(left)
  end
end

* lag behind the source on the ramp at three levels of the range, the last one is printed
meas tran ramp_start find v(sigp) at=570n
meas tran ramp_stop find v(sigp) at=590n
let rate = (ramp_stop - ramp_start)/20n
let worst = 0
foreach at 595n 570n 580n
  meas tran lag_main find error_p at=$at
  meas tran lag_coarse find error_cp at=$at
  meas tran lagn_main find error_n at=$at
  meas tran lagn_coarse find error_cn at=$at
  let difference = max(abs(lag_main - lag_coarse), abs(lagn_main - lagn_coarse))
  if difference > worst
    let worst = difference
  end
end
let tau_main_ns = -1e9*lag_main/rate
let tau_coarse_ns = -1e9*lag_coarse/rate
let tau_difference_ns = 1e9*worst/rate
print settle_error_mv tau_main_ns tau_coarse_ns tau_difference_ns
.endc
.end
