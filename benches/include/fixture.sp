* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref_source vref_far 0 {vref}
rref vref_far vref_mid 100
lref vref_mid vref 1n

* clock through a kit inverter
vclock clock_in 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* tester pin, idle
rtest vres_test 0 100k
ctest vres_test 0 50p

* input source impedance
rinp inp vinp 100
rinn inn vinn 100
