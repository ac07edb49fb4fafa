PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
FLOW_RC := $(FLOW_HOME)/platforms/sky130hd/setRC.tcl

IVERILOG := iverilog -g2012
RTL_SOURCES := rtl/sar_control.sv rtl/sar_clock_gate.sv
RTL := $(RTL_SOURCES) rtl/caux_table.svh rtl/creset_table.svh
PORT_NAMES := --rename test_code=tc --rename cmp_main=cmpm --rename cmp_coarse=cmpc

.PHONY: build cosim synth logic-test layout extract

build: cosim synth logic-test layout extract

# logic in d_cosim, and its trace of the sampler controls for block benches
cosim: build/cosim/sar_control.vvp build/cosim/sar_control_trace.vvp

build/cosim/sar_control.vvp: rtl/sar_control_cosim.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -I rtl -s sar_control_cosim -o $@ rtl/sar_control_cosim.sv $(RTL_SOURCES)

build/cosim/sar_control_trace.vvp: tb/sar_control_trace_tb.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -I rtl -s sar_control_trace_tb -o $@ tb/sar_control_trace_tb.sv $(RTL_SOURCES)

# logic as kit cells with a wire load on every net, and the extracted views of every kit cell of the converter,
# for the power bench
synth: build/synth/sar_control.sp build/synth/cell_views.spice

build/synth/sar_control.v: flow/synth.tcl $(RTL)
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -c flow/synth.tcl > build/synth/yosys.log 2>&1 \
		|| { tail -20 build/synth/yosys.log; exit 1; }
	grep "cells$$" build/synth/stat.txt

build/synth/sar_control.sp: build/synth/sar_control.v tools/verilog_to_spice.py
	python3 tools/verilog_to_spice.py $< --cells $(CELL_SPICE) --output $@ $(PORT_NAMES) --wire-load $(CELL_LIBERTY) $(FLOW_RC)

build/synth/cell_views.spice: build/synth/sar_control.v circuit/*.sp benches/include/fixture.sp tools/cell_views.py
	python3 tools/cell_views.py build/synth/sar_control.v circuit/*.sp benches/include/fixture.sp --output $@

# self-checking bench with the shipped tables and with bench tables, then the reset test
# Icarus looks for an include in the -I folders in order, so tb/tables stands in for rtl.
logic-test: $(RTL) tb/sar_control_tb.sv tb/sar_control_reset_tb.sv tb/tables/caux_table.svh tb/tables/creset_table.svh
	mkdir -p build/logic
	$(IVERILOG) -I rtl -o build/logic/sar_control_tb.vvp tb/sar_control_tb.sv $(RTL_SOURCES)
	$(IVERILOG) -I tb/tables -I rtl -o build/logic/sar_control_tables_tb.vvp tb/sar_control_tb.sv $(RTL_SOURCES)
	$(IVERILOG) -I rtl -o build/logic/sar_control_reset_tb.vvp tb/sar_control_reset_tb.sv $(RTL_SOURCES)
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

# Magic's extraction of the core, and the same netlist with its parallel fingers and units merged, which the
# configurations simulate
extract: build/extracted/reservoir_merged.spice

build/extracted/reservoir_merged.spice: build/layout/reservoir.gds circuit/reservoir.sp tools/merge_devices.py
	signoff extract signoff/reservoir.toml reservoir -D merged=
	python3 tools/merge_devices.py build/extracted/reservoir.spice --output $@

doc/reservoir_layout.png: build/layout/reservoir.gds layout/picture.py
	PDK_ROOT=$(PDK_ROOT) klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# datasheet curves and electrical characteristics from the run folders of the last make signoff
.PHONY: datasheet
datasheet: doc/reservoir_layout.png
	python3 -m sapquell.plots
	python3 tools/characteristics.py --run "$$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with local changes')"

# place and route of the logic at the slow and fast corners
.PHONY: flow
flow:
	flow/run_flow.sh

# C_aux table and C_reset decoder from whole-converter runs at tt, on the extracted reservoir (rewrites rtl/*_table.svh)
.PHONY: tables
tables: extract
	python3 tools/fill_table.py

# block benches at the crossed corners of the specification's ranges, outside CI (about 150 CPU-minutes)
CROSSING_BENCHES ?= sampler decision noise coarse settle test_read dc
CROSSING_RESULTS ?= runs/crossings/results.md
JOBS ?= 8
.PHONY: crossings
crossings: build
	rm -rf build/crossings/out
	mkdir -p build/crossings
	signoff sim runs/crossings/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --out build/crossings/out | tee build/crossings/sim.log
	stamp="$$(git rev-parse --short HEAD)$$(git diff --quiet -- . ':!$(CROSSING_RESULTS)' || echo ' with local changes')"; \
	{ echo "Generated by make crossings (signoff sim of runs/crossings/crossings.toml) on $$stamp, all blocks schematic but the extracted reservoir."; \
	  echo; cat build/crossings/out/spec/table.md; echo; echo "Every figure that the benches printed:"; echo; echo '```'; \
	  grep -v -e '^row ' -e '^Not a sign-off' build/crossings/sim.log; echo '```'; } > $(CROSSING_RESULTS)

# convergence of the first-conversion and idle benches under tighter simulator settings, outside CI (about 80
# CPU-minutes)
CONVERGENCE_RESULTS ?= runs/convergence/results.md
.PHONY: convergence
convergence: build
	rm -rf build/convergence
	mkdir -p build/convergence $(dir $(CONVERGENCE_RESULTS))
	signoff sim signoff/sapquell.toml sampler_idle --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) --out build/convergence/idle > build/convergence/idle.log
	signoff sim signoff/sapquell.toml powerup --corner ss_hot,ff_hot --at ramp_ns=10 -j $(JOBS) --out build/convergence/powerup > build/convergence/powerup.log
	python3 tools/convergence.py sampler_idle build/convergence/idle/spec/sampler_idle/* --jobs $(JOBS) > build/convergence/idle.txt
	python3 tools/convergence.py powerup build/convergence/powerup/spec/powerup/* --jobs $(JOBS) > build/convergence/powerup.txt
	stamp="$$(git rev-parse --short HEAD)$$(git diff --quiet -- . ':!$(CONVERGENCE_RESULTS)' || echo ' with local changes')"; \
	{ echo "Generated by make convergence (signoff sim, then tools/convergence.py on each run folder) on $$stamp."; \
	  echo "Each line: run folder | simulator setting | the bench's figures. The configuration's setting is klu xtrtol=7 bypass=1."; \
	  echo; echo '```'; cat build/convergence/idle.txt build/convergence/powerup.txt; echo '```'; } > $(CONVERGENCE_RESULTS)

# convergence of the power bench with device bypass off, outside CI (about 100 CPU-minutes and 15 GB for the
# configuration's run, as much again for the tighter one)
POWER_CONVERGENCE_RESULTS ?= runs/convergence/power.md
.PHONY: convergence-power
convergence-power: build
	rm -rf build/convergence-power
	mkdir -p build/convergence-power $(dir $(POWER_CONVERGENCE_RESULTS))
	signoff sim signoff/sapquell.toml power --corner tt --out build/convergence-power/power > build/convergence-power/power.log
	python3 tools/convergence.py power build/convergence-power/power/spec/power/tt --setting configuration --setting "bypass off" > build/convergence-power/power.txt
	stamp="$$(git rev-parse --short HEAD)$$(git diff --quiet -- . ':!$(POWER_CONVERGENCE_RESULTS)' || echo ' with local changes')"; \
	{ echo "Generated by make convergence-power (signoff sim power at tt, then tools/convergence.py on its run folder) on $$stamp."; \
	  echo "Each line: run folder | simulator setting | the bench's figures. The configuration's setting is klu xtrtol=7 bypass=1."; \
	  echo; echo '```'; cat build/convergence-power/power.txt; echo '```'; } > $(POWER_CONVERGENCE_RESULTS)

# a ramp converted at tt, with its plot
.PHONY: demo deps
demo: deps cosim extract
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
