comparator decision time for a small input, decision hold, and power over one conversion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/comparator.sp

.param vdd=1.8 vcm=0.53 step=0.55m

* separate supplies so that each comparator has its own power figure
vsupplym vddm 0 {vdd}
vsupplyc vddc 0 {vdd}
vsupply vdd 0 {vdd}

* gated clocks as in a conversion from c0 at t = 0, with one priming evaluation each
* so that every measured decision toggles q
vclockc clkc 0 pwl(0 {vdd} 69.50n {vdd} 69.60n 0 83.40n 0 83.50n {vdd} 125.10n {vdd} 125.20n 0 139.00n 0 139.10n {vdd} 152.90n {vdd} 153.00n 0 166.80n 0 166.90n {vdd} 180.70n {vdd} 180.80n 0 194.60n 0 194.70n {vdd} 208.50n {vdd} 208.60n 0 222.40n 0 222.50n {vdd})
vclockm clkm 0 pwl(0 {vdd} 97.30n {vdd} 97.40n 0 111.20n 0 111.30n {vdd} 291.90n {vdd} 292.00n 0 305.80n 0 305.90n {vdd} 319.70n {vdd} 319.80n 0 333.60n 0 333.70n {vdd} 347.50n {vdd} 347.60n 0 361.40n 0 361.50n {vdd} 375.30n {vdd} 375.40n 0 389.20n 0 389.30n {vdd} 403.10n {vdd} 403.20n 0 417.00n 0 417.10n {vdd} 430.90n {vdd} 431.00n 0 444.80n 0 444.90n {vdd} 458.70n {vdd} 458.80n 0 472.60n 0 472.70n {vdd})

* differential input of 1.1 mV that changes sign at every rising edge before an evaluation
vstepc stepc 0 pwl(0 {-step} 111.20n {-step} 111.30n {step} 139.00n {step} 139.10n {-step} 166.80n {-step} 166.90n {step} 194.60n {step} 194.70n {-step})
vstepm stepm 0 pwl(0 {-step} 278.00n {-step} 278.10n {step} 305.80n {step} 305.90n {-step} 333.60n {-step} 333.70n {step} 361.40n {step} 361.50n {-step} 389.20n {-step} 389.30n {step} 417.00n {step} 417.10n {-step} 444.80n {-step} 444.90n {step})
ebcp bcp 0 vol='vcm + v(stepc)'
ebcn bcn 0 vol='vcm - v(stepc)'
ebmp bmp 0 vol='vcm + v(stepm)'
ebmn bmn 0 vol='vcm - v(stepm)'

* top plates driven from the array bottom plates, 1 gohm only sets the dc level
xarraymp bmp tmp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527
xarraymn bmn tmn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=527 mult=527
rleakmp tmp bmp 1g
rleakmn tmn bmn 1g
xarraycp bcp tcp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=132 mult=132
xarraycn bcn tcn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=132 mult=132
rleakcp tcp bcp 1g
rleakcn tcn bcn 1g

xmain tmp tmn clkm qm qbm vddm 0 comparator_main
xcoarse tcp tcn clkc qc qbc vddc 0 comparator_coarse

* logic inputs, flip-flop d pins
xcapturem clkm qm 0 0 vdd vdd capm sky130_fd_sc_hd__dfxtp_1
xcapturec clkc qc 0 0 vdd vdd capc sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
tran 20p 612n
meas tran supply find v(vdd) at=1n
let half = supply/2

* decision times from the clock edge at the pin to q at vdd/2
meas tran delay_c1 trig v(clkc) val=$&half fall=2 targ v(qc) val=$&half cross=1 td=125.10n
meas tran delay_c2 trig v(clkc) val=$&half fall=3 targ v(qc) val=$&half cross=1 td=152.90n
meas tran delay_c3 trig v(clkc) val=$&half fall=4 targ v(qc) val=$&half cross=1 td=180.70n
meas tran delay_c4 trig v(clkc) val=$&half fall=5 targ v(qc) val=$&half cross=1 td=208.50n
meas tran delay_m1 trig v(clkm) val=$&half fall=2 targ v(qm) val=$&half cross=1 td=291.90n
meas tran delay_m2 trig v(clkm) val=$&half fall=3 targ v(qm) val=$&half cross=1 td=319.70n
meas tran delay_m3 trig v(clkm) val=$&half fall=4 targ v(qm) val=$&half cross=1 td=347.50n
meas tran delay_m4 trig v(clkm) val=$&half fall=5 targ v(qm) val=$&half cross=1 td=375.30n
meas tran delay_m5 trig v(clkm) val=$&half fall=6 targ v(qm) val=$&half cross=1 td=403.10n
meas tran delay_m6 trig v(clkm) val=$&half fall=7 targ v(qm) val=$&half cross=1 td=430.90n
meas tran delay_m7 trig v(clkm) val=$&half fall=8 targ v(qm) val=$&half cross=1 td=458.70n

* q just after the next possible evaluation edge, with the clock held high
meas tran held_c1 find v(qc) at=153.00n
meas tran held_c2 find v(qc) at=180.80n
meas tran held_c3 find v(qc) at=208.60n
meas tran held_c4 find v(qc) at=236.40n
meas tran held_m1 find v(qm) at=319.80n
meas tran held_m2 find v(qm) at=347.60n
meas tran held_m3 find v(qm) at=375.40n
meas tran held_m4 find v(qm) at=403.20n
meas tran held_m5 find v(qm) at=431.00n
meas tran held_m6 find v(qm) at=458.80n
meas tran held_m7 find v(qm) at=486.60n

* one conversion, c4 to c22
meas tran charge_main integ i(vsupplym) from=111.2n to=611.2n
meas tran charge_coarse integ i(vsupplyc) from=111.2n to=611.2n
let power_main_uw = -charge_main*supply/500n*1e6
let power_coarse_uw = -charge_coarse*supply/500n*1e6
let power_total_uw = power_main_uw + power_coarse_uw

let delays_coarse = vector(4)
let delays_coarse[0] = delay_c1
let delays_coarse[1] = delay_c2
let delays_coarse[2] = delay_c3
let delays_coarse[3] = delay_c4
let delays_main = vector(7)
let delays_main[0] = delay_m1
let delays_main[1] = delay_m2
let delays_main[2] = delay_m3
let delays_main[3] = delay_m4
let delays_main[4] = delay_m5
let delays_main[5] = delay_m6
let delays_main[6] = delay_m7
let delay_coarse_ns = 1e9*vecmax(delays_coarse)
let delay_main_ns = 1e9*vecmax(delays_main)

* expected q alternates 1, 0, 1, ... starting with the first measured evaluation
let decision_errors = 0
let decision_errors = decision_errors + (abs(held_c1 - 1*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_c2 - 0*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_c3 - 1*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_c4 - 0*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_m1 - 1*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_m2 - 0*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_m3 - 1*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_m4 - 0*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_m5 - 1*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_m6 - 0*supply) > supply/4)
let decision_errors = decision_errors + (abs(held_m7 - 1*supply) > supply/4)
print delay_main_ns delay_coarse_ns decision_errors power_main_uw power_coarse_uw power_total_uw
.endc
.end
