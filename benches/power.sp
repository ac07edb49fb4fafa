sapquell power bench with synthesised logic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/sapquell.sp
.include build/synth/sar_control.sp

* Under trapezoidal integration a flip-flop of the sequencer changed state on a falling clock edge, crossed
* by time steps of 200 to 400 ps, and a conversion lost a cycle. Gear integration does not ring on such steps;
* trtol=1 did not finish within 60 minutes.
.option method=gear

.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/36e6}

* the reset synchroniser delays the first conversion to the clk edge at 3.5 tclk
.param tfirst={3.5*tclk} tconv={18*tclk}

.include benches/include/fixture.sp

* control pins, trim at its middle code, start held high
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

* warm-up at 0 V, then -0.9, -0.3, 0.3 and 0.9 V, each stepped as its conversion starts
vinp inp 0 pwl(
+ 0 {vcm} {tfirst+tconv} {vcm} {tfirst+tconv+1n} {vcm-0.45}
+ {tfirst+2*tconv} {vcm-0.45} {tfirst+2*tconv+1n} {vcm-0.15}
+ {tfirst+3*tconv} {vcm-0.15} {tfirst+3*tconv+1n} {vcm+0.15}
+ {tfirst+4*tconv} {vcm+0.15} {tfirst+4*tconv+1n} {vcm+0.45})
vinn inn 0 pwl(
+ 0 {vcm} {tfirst+tconv} {vcm} {tfirst+tconv+1n} {vcm+0.45}
+ {tfirst+2*tconv} {vcm+0.45} {tfirst+2*tconv+1n} {vcm+0.15}
+ {tfirst+3*tconv} {vcm+0.15} {tfirst+3*tconv+1n} {vcm-0.15}
+ {tfirst+4*tconv} {vcm-0.15} {tfirst+4*tconv+1n} {vcm-0.45})

xdut vinp vinn vref clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vres_test vdd vss sapquell

.save v(clk) v(xdut.trk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(inp) v(inn) v(vdd) i(vdd) v(vref_far) i(vref_source)
* stop just after the sixth conversion starts, so that its start edge closes the window
.tran 1n {tfirst+5*tconv+tclk/2} 0 4n
.control
run
set wr_singlescale
set wr_vecnames
wrdata power.txt v(clk) v(xdut.trk) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(inp) v(inn) v(vdd) i(vdd) v(vref_far) i(vref_source)
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
