PDK_ROOT ?= /opt/pdk
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

IVERILOG := iverilog -g2012
RTL := rtl/sar_control.sv rtl/caux_table.svh rtl/creset_table.svh
PORT_NAMES := --rename test_code=tc --rename cmp_main=cmpm --rename cmp_coarse=cmpc

.PHONY: build cosim synth logic-test layout

build: cosim synth logic-test layout

# logic in d_cosim
cosim: build/cosim/sar_control.vvp

build/cosim/sar_control.vvp: rtl/sar_control_cosim.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -I rtl -s sar_control_cosim -o $@ rtl/sar_control_cosim.sv rtl/sar_control.sv

# kit cells for the power bench
synth: build/synth/sar_control.sp

build/synth/sar_control.v: flow/synth.tcl $(RTL)
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -c flow/synth.tcl > build/synth/yosys.log 2>&1 \
		|| { tail -20 build/synth/yosys.log; exit 1; }
	grep "cells$$" build/synth/stat.txt

build/synth/sar_control.sp: build/synth/sar_control.v tools/verilog_to_spice.py
	python3 tools/verilog_to_spice.py $< --cells $(CELL_SPICE) --output $@ $(PORT_NAMES)

# self-checking bench with the shipped tables and with bench tables, then the reset test
# Icarus looks for an include in the -I folders in order, so tb/tables stands in for rtl.
logic-test: $(RTL) tb/sar_control_tb.sv tb/sar_control_reset_tb.sv tb/tables/caux_table.svh tb/tables/creset_table.svh
	mkdir -p build/logic
	$(IVERILOG) -I rtl -o build/logic/sar_control_tb.vvp tb/sar_control_tb.sv rtl/sar_control.sv
	$(IVERILOG) -I tb/tables -I rtl -o build/logic/sar_control_tables_tb.vvp tb/sar_control_tb.sv rtl/sar_control.sv
	$(IVERILOG) -I rtl -o build/logic/sar_control_reset_tb.vvp tb/sar_control_reset_tb.sv rtl/sar_control.sv
	vvp -n build/logic/sar_control_tb.vvp > build/logic/sar_control_tb.log || { cat build/logic/sar_control_tb.log; exit 1; }
	vvp -n build/logic/sar_control_tables_tb.vvp > build/logic/sar_control_tables_tb.log || { cat build/logic/sar_control_tables_tb.log; exit 1; }
	vvp -n build/logic/sar_control_reset_tb.vvp > build/logic/sar_control_reset_tb.log || { cat build/logic/sar_control_reset_tb.log; exit 1; }
	tail -n 2 build/logic/sar_control_tb.log build/logic/sar_control_tables_tb.log build/logic/sar_control_reset_tb.log
	grep -qx "failures = 0" build/logic/sar_control_tb.log
	grep -qx "failures = 0" build/logic/sar_control_tables_tb.log
	grep -qx "unknown_outputs = 0" build/logic/sar_control_reset_tb.log

# drawn reservoir core, and its picture for the documents
layout: build/layout/reservoir.gds

build/layout/reservoir.gds: layout/reservoir.py
	PDK_ROOT=$(PDK_ROOT) python3 layout/reservoir.py --output $@

doc/reservoir_layout.png: build/layout/reservoir.gds layout/picture.py
	PDK_ROOT=$(PDK_ROOT) klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# place and route of the logic at the slow and fast corners
.PHONY: flow
flow:
	flow/run_flow.sh

# C_aux table and C_reset decoder from whole-converter runs at tt, on the extracted reservoir (rewrites rtl/*_table.svh)
.PHONY: tables
tables: layout
	signoff extract signoff/sapquell.toml reservoir
	python3 tools/fill_table.py

# a ramp converted at tt, with its plot
.PHONY: demo deps
demo: deps cosim
	python3 -m sapquell.demo

deps:
	python3 -m pip install -q -r requirements.txt

# sign-off of every configuration, unit tests, and the CPU of each bench run
.PHONY: test signoff pytest
test: deps build pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: build
	status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config || status=1; \
	  python3 tools/cpu_report.py build/signoff/$$name || status=1; \
	done; \
	exit $$status
