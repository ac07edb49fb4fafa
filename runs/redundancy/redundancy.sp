sapquell redundancy run: dc bench at the worst coarse-against-main offset sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/sapquell.sp
.include benches/include/sar_control_cosim.sp

.param vdd=1.8 vref=1.2 vcm=0.6
.param tclk={1/36e6}

.include benches/include/fixture.sp

* control pins, trim at its middle code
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

* warm-up, then inputs across both outer coarse thresholds (about 1.053 V at ff_hot) and three between
vinp inp 0 pwl(
+ 0 {vcm+(0)/2} {10*tclk} {vcm+(0)/2} {10*tclk+1n} {vcm+(-1.075)/2}
+ {28*tclk} {vcm+(-1.075)/2} {28*tclk+1n} {vcm+(-1.062)/2}
+ {46*tclk} {vcm+(-1.062)/2} {46*tclk+1n} {vcm+(-1.055)/2}
+ {64*tclk} {vcm+(-1.055)/2} {64*tclk+1n} {vcm+(-1.05)/2}
+ {82*tclk} {vcm+(-1.05)/2} {82*tclk+1n} {vcm+(-1.045)/2}
+ {100*tclk} {vcm+(-1.045)/2} {100*tclk+1n} {vcm+(-1.035)/2}
+ {118*tclk} {vcm+(-1.035)/2} {118*tclk+1n} {vcm+(-0.5)/2}
+ {136*tclk} {vcm+(-0.5)/2} {136*tclk+1n} {vcm+(0.0)/2}
+ {154*tclk} {vcm+(0.0)/2} {154*tclk+1n} {vcm+(0.5)/2}
+ {172*tclk} {vcm+(0.5)/2} {172*tclk+1n} {vcm+(1.035)/2}
+ {190*tclk} {vcm+(1.035)/2} {190*tclk+1n} {vcm+(1.045)/2}
+ {208*tclk} {vcm+(1.045)/2} {208*tclk+1n} {vcm+(1.05)/2}
+ {226*tclk} {vcm+(1.05)/2} {226*tclk+1n} {vcm+(1.055)/2}
+ {244*tclk} {vcm+(1.055)/2} {244*tclk+1n} {vcm+(1.062)/2}
+ {262*tclk} {vcm+(1.062)/2} {262*tclk+1n} {vcm+(1.075)/2}
+ {280*tclk} {vcm+(1.075)/2} {280*tclk+1n} {vcm+(0.0)/2})
vinn inn 0 pwl(
+ 0 {vcm-(0)/2} {10*tclk} {vcm-(0)/2} {10*tclk+1n} {vcm-(-1.075)/2}
+ {28*tclk} {vcm-(-1.075)/2} {28*tclk+1n} {vcm-(-1.062)/2}
+ {46*tclk} {vcm-(-1.062)/2} {46*tclk+1n} {vcm-(-1.055)/2}
+ {64*tclk} {vcm-(-1.055)/2} {64*tclk+1n} {vcm-(-1.05)/2}
+ {82*tclk} {vcm-(-1.05)/2} {82*tclk+1n} {vcm-(-1.045)/2}
+ {100*tclk} {vcm-(-1.045)/2} {100*tclk+1n} {vcm-(-1.035)/2}
+ {118*tclk} {vcm-(-1.035)/2} {118*tclk+1n} {vcm-(-0.5)/2}
+ {136*tclk} {vcm-(-0.5)/2} {136*tclk+1n} {vcm-(0.0)/2}
+ {154*tclk} {vcm-(0.0)/2} {154*tclk+1n} {vcm-(0.5)/2}
+ {172*tclk} {vcm-(0.5)/2} {172*tclk+1n} {vcm-(1.035)/2}
+ {190*tclk} {vcm-(1.035)/2} {190*tclk+1n} {vcm-(1.045)/2}
+ {208*tclk} {vcm-(1.045)/2} {208*tclk+1n} {vcm-(1.05)/2}
+ {226*tclk} {vcm-(1.05)/2} {226*tclk+1n} {vcm-(1.055)/2}
+ {244*tclk} {vcm-(1.055)/2} {244*tclk+1n} {vcm-(1.062)/2}
+ {262*tclk} {vcm-(1.062)/2} {262*tclk+1n} {vcm-(1.075)/2}
+ {280*tclk} {vcm-(1.075)/2} {280*tclk+1n} {vcm-(0.0)/2})

xdut vinp vinn vref clk rst_n start trim0 trim1 trim2 test_en tc0 tc1 tc2 tc3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vres_test vdd vss sapquell

.save v(clk) v(xdut.trk) v(xdut.meval) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.vres) v(vref) i(vref_source) v(inp) v(inn) v(xdut.dn0) v(xdut.dn13) v(xdut.dn14)
.tran 1n {295*tclk} 0 4n
.control
* threshold shifts of every comparator and join device as mismatch sample 9 of the offset bench draws them at
* ff_hot, the sample with the largest coarse-against-main offset (-9.7 mV); the rest of the converter is nominal
alter @m.xdut.xcmpm.xmtail.msky130_fd_pr__pfet_01v8[delvto] = 2.263826e-02
alter @m.xdut.xcmpm.xminp.msky130_fd_pr__pfet_01v8[delvto] = 1.464558e-02
alter @m.xdut.xcmpm.xminn.msky130_fd_pr__pfet_01v8[delvto] = 1.416078e-02
alter @m.xdut.xcmpm.xmcrossp.msky130_fd_pr__pfet_01v8[delvto] = 1.496259e-02
alter @m.xdut.xcmpm.xmcrossn.msky130_fd_pr__pfet_01v8[delvto] = 7.744039e-03
alter @m.xdut.xcmpm.xmlatchp.msky130_fd_pr__nfet_01v8[delvto] = -2.175730e-02
alter @m.xdut.xcmpm.xmlatchn.msky130_fd_pr__nfet_01v8[delvto] = -2.014160e-02
alter @m.xdut.xcmpm.xmresetxp.msky130_fd_pr__nfet_01v8[delvto] = -8.333920e-02
alter @m.xdut.xcmpm.xmresetxn.msky130_fd_pr__nfet_01v8[delvto] = -7.559660e-02
alter @m.xdut.xcmpm.xmresetop.msky130_fd_pr__nfet_01v8[delvto] = -6.949820e-02
alter @m.xdut.xcmpm.xmreseton.msky130_fd_pr__nfet_01v8[delvto] = -7.218860e-02
alter @m.xdut.xcmpc.xmtail.msky130_fd_pr__pfet_01v8[delvto] = 1.265817e-02
alter @m.xdut.xcmpc.xminp.msky130_fd_pr__pfet_01v8[delvto] = 1.601052e-02
alter @m.xdut.xcmpc.xminn.msky130_fd_pr__pfet_01v8[delvto] = 1.776805e-02
alter @m.xdut.xcmpc.xmcrossp.msky130_fd_pr__pfet_01v8[delvto] = 1.035724e-02
alter @m.xdut.xcmpc.xmcrossn.msky130_fd_pr__pfet_01v8[delvto] = 1.740146e-02
alter @m.xdut.xcmpc.xmlatchp.msky130_fd_pr__nfet_01v8[delvto] = -2.479700e-02
alter @m.xdut.xcmpc.xmlatchn.msky130_fd_pr__nfet_01v8[delvto] = -1.757710e-02
alter @m.xdut.xcmpc.xmresetxp.msky130_fd_pr__nfet_01v8[delvto] = -6.218390e-02
alter @m.xdut.xcmpc.xmresetxn.msky130_fd_pr__nfet_01v8[delvto] = -1.325520e-01
alter @m.xdut.xcmpc.xmresetop.msky130_fd_pr__nfet_01v8[delvto] = 1.203335e-02
alter @m.xdut.xcmpc.xmreseton.msky130_fd_pr__nfet_01v8[delvto] = -5.112130e-02
alter @m.xdut.xjoinm.xmpn.msky130_fd_pr__nfet_01v8[delvto] = -2.367330e-02
alter @m.xdut.xjoinm.xmpp.msky130_fd_pr__pfet_01v8[delvto] = 2.980380e-02
alter @m.xdut.xjoinm.xmnn.msky130_fd_pr__nfet_01v8[delvto] = -1.554610e-02
alter @m.xdut.xjoinm.xmnp.msky130_fd_pr__pfet_01v8[delvto] = 2.270422e-02
alter @m.xdut.xjoinm.xmsn.msky130_fd_pr__nfet_01v8[delvto] = -5.038680e-02
alter @m.xdut.xjoinm.xmsp.msky130_fd_pr__pfet_01v8[delvto] = 3.515644e-02
alter @m.xdut.xjoinc.xmpn.msky130_fd_pr__nfet_01v8[delvto] = -2.859880e-02
alter @m.xdut.xjoinc.xmpp.msky130_fd_pr__pfet_01v8[delvto] = 3.443538e-02
alter @m.xdut.xjoinc.xmnn.msky130_fd_pr__nfet_01v8[delvto] = -4.052100e-02
alter @m.xdut.xjoinc.xmnp.msky130_fd_pr__pfet_01v8[delvto] = 3.179973e-02
alter @m.xdut.xjoinc.xmsn.msky130_fd_pr__nfet_01v8[delvto] = 1.627630e-03
alter @m.xdut.xjoinc.xmsp.msky130_fd_pr__pfet_01v8[delvto] = 1.209749e-02
run
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(clk) v(xdut.trk) v(xdut.meval) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.vres) v(vref) i(vref_source) v(inp) v(inn) v(xdut.dn0) v(xdut.dn13) v(xdut.dn14)
shell $ROOT/tools/ngspice_cpu.sh
.endc
.end
