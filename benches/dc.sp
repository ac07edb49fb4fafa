sapquell dc conversion bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/sapquell.sp
.include benches/include/sar_control_cosim.sp

.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/36e6}

.include benches/include/fixture.sp

* control pins; the dc bench of the configuration sets the trim that test mode solves for the part
vrst rst_n 0 pwl(0 0 40n 0 40.1n {vdd})
vstart start 0 pwl(0 0 50n 0 50.1n {vdd})
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtest test_en 0 0
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0

* warm-up, eight DC inputs, both ends of coarse window 1 for the charge from vref, and a last one
* Three inputs lie 1 mv beyond the coarse thresholds at -448, 256 and 448 lsb that the coarse bench measured at
* tt (-1.0608, 0.6066 and 1.0609 v), where a coarse decision upset by offset must be taken up by the redundant
* fine steps.
vinp inp 0 pwl(
+ 0 {vcm+(0)/2} {10*tclk} {vcm+(0)/2} {10*tclk+1n} {vcm+(-1.14)/2}
+ {28*tclk} {vcm+(-1.14)/2} {28*tclk+1n} {vcm+(-1.0618)/2}
+ {46*tclk} {vcm+(-1.0618)/2} {46*tclk+1n} {vcm+(-0.55)/2}
+ {64*tclk} {vcm+(-0.55)/2} {64*tclk+1n} {vcm+(-0.05)/2} {82*tclk} {vcm+(-0.05)/2} {82*tclk+1n} {vcm+(0.31)/2}
+ {100*tclk} {vcm+(0.31)/2} {100*tclk+1n} {vcm+(0.6076)/2}
+ {118*tclk} {vcm+(0.6076)/2} {118*tclk+1n} {vcm+(1.0619)/2}
+ {136*tclk} {vcm+(1.0619)/2} {136*tclk+1n} {vcm+(1.14)/2}
+ {154*tclk} {vcm+(1.14)/2} {154*tclk+1n} {vcm+(-1.052)/2}
+ {172*tclk} {vcm+(-1.052)/2} {172*tclk+1n} {vcm+(-0.9192)/2}
+ {190*tclk} {vcm+(-0.9192)/2} {190*tclk+1n} {vcm+(0)/2})
vinn inn 0 pwl(
+ 0 {vcm-(0)/2} {10*tclk} {vcm-(0)/2} {10*tclk+1n} {vcm-(-1.14)/2}
+ {28*tclk} {vcm-(-1.14)/2} {28*tclk+1n} {vcm-(-1.0618)/2}
+ {46*tclk} {vcm-(-1.0618)/2} {46*tclk+1n} {vcm-(-0.55)/2}
+ {64*tclk} {vcm-(-0.55)/2} {64*tclk+1n} {vcm-(-0.05)/2} {82*tclk} {vcm-(-0.05)/2} {82*tclk+1n} {vcm-(0.31)/2}
+ {100*tclk} {vcm-(0.31)/2} {100*tclk+1n} {vcm-(0.6076)/2}
+ {118*tclk} {vcm-(0.6076)/2} {118*tclk+1n} {vcm-(1.0619)/2}
+ {136*tclk} {vcm-(1.0619)/2} {136*tclk+1n} {vcm-(1.14)/2}
+ {154*tclk} {vcm-(1.14)/2} {154*tclk+1n} {vcm-(-1.052)/2}
+ {172*tclk} {vcm-(-1.052)/2} {172*tclk+1n} {vcm-(-0.9192)/2}
+ {190*tclk} {vcm-(-0.9192)/2} {190*tclk+1n} {vcm-(0)/2})

xdut vinp vinn vref clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vres_test vdd vss sapquell

* no device bypass, because the charge from vref is integrated, and bypass moved its spread by 21 fC at ff,
* -20 C, 1.7 V with passives low
.option bypass=0

.save v(clk) v(xdut.trk) v(xdut.meval) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.vres) v(vref) i(vref_source) v(inp) v(inn)
.tran 1n {205*tclk} 0 4n
.control
run
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(clk) v(xdut.trk) v(xdut.meval) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.vres) v(vref) i(vref_source) v(inp) v(inn)
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
