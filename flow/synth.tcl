yosys -import

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang -D SYNTHESIS -I rtl rtl/sar_control.sv rtl/sar_clock_gate.sv
synth -flatten -top sar_control

dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*

# one clock buffer a clock net, standing in for the flow's clock tree
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A
opt_clean -purge

# constants from tie cells, and a buffer wherever one net drives two ports
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
tee -o build/synth/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/synth/sar_control.v
