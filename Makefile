# Misquad build, main simulation and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CTRL_NETLIST := build/ctrl/misquad_ctrl.spice
CTRL_ROUTED := build/ctrl/misquad_ctrl.cdl build/ctrl/misquad_ctrl.v
CTRL_RESULTS := build/ctrl_flow/results/sky130hd/misquad_ctrl/base
CTRL_SOURCES := rtl/misquad_ctrl.sv flow/ctrl_config.mk flow/ctrl.sdc flow/ctrl_flow.sh flow/ctrl_report.tcl
CTRL_PORTS := pd qsel0 qsel1 ready en en_b clamp sel_q2 sel_q5 sel_q10 VDD VSS
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
FLOW_CELLS := $(FLOW_HOME)/platforms/sky130hd/cdl/sky130hd.cdl

CROSSINGS := slow_hot fast_hot_low_supply fast_cold_low_supply slow_low_passives fast_high_passives
CROSSING_BENCHES := ac wake cmfb startup hd3

.PHONY: all sim check test signoff crossings picture plots table records ctrl_flow clean

PROBE_NETLIST := build/bench/misquad_probe.sp
LAYOUT := build/layout/misquad_vdba.gds
LAYOUT_SOURCES := layout/devices.py layout/wiring.py layout/misquad_vdba.py layout/misquad_vdba_ota.py layout/misquad_vdba_cmfb.py

all: $(CTRL_NETLIST) $(CTRL_ROUTED) $(PROBE_NETLIST) $(LAYOUT)

# Control logic routed by the stock flow, its CDL and Verilog kept in
# build/ctrl because the ctrl_flow bench empties build/ctrl_flow when it runs.
$(CTRL_ROUTED) &: $(CTRL_SOURCES) scripts/ctrl_flow_figures.py
	bash flow/ctrl_flow.sh
	mkdir -p build/ctrl
	cp $(CTRL_RESULTS)/6_final.cdl build/ctrl/misquad_ctrl.cdl
	cp $(CTRL_RESULTS)/6_final.v build/ctrl/misquad_ctrl.v

# SPICE netlist of the routed control logic, in the port order of xctrl
$(CTRL_NETLIST): build/ctrl/misquad_ctrl.cdl scripts/ctrl_cdl.py
	$(PYTHON) scripts/ctrl_cdl.py build/ctrl/misquad_ctrl.cdl --masters $(FLOW_CELLS) --cells $(KIT_CELLS) \
	  --ports "$(CTRL_PORTS)" -o $@

# control logic placed and routed by the stock OpenROAD flow, with its figures
ctrl_flow:
	bash flow/ctrl_flow.sh

# CM loop-break copy of the filter for the cmfb bench
$(PROBE_NETLIST): spice/misquad.sp spice/misquad_vdba.sp spice/misquad_ota.sp scripts/probe_netlist.py
	$(PYTHON) scripts/probe_netlist.py -o $@

# the drawn VDBA cell, and its picture for the documents
$(LAYOUT): $(LAYOUT_SOURCES)
	$(PYTHON) layout/misquad_vdba.py -o $@

doc/misquad_vdba.png: $(LAYOUT) layout/misquad_vdba_png.py
	klayout -zz -r layout/misquad_vdba_png.py -rd gds=$(LAYOUT) -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# the main job: f0 and Q at each qsel setting, typical corner
sim: all
	$(SIGNOFF) sim signoff/misquad.toml ac --corner tt

test:
	$(PYTHON) -m unittest discover -s tests -p "test_*.py" -v

signoff: all
	@echo "== open items, signoff/pending"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# outside CI: the shortest benches at the crossings of the ranges, one log a bench
crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSINGS); do \
	      $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0; \
	    done > build/crossings/$$bench.log 2>&1 ) & \
	done; wait
	@for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/margin.toml margin --corner $$corner --samples 0; \
	done > build/crossings/margin.log 2>&1
	@for vincm in 0.3 0.75; do \
	  $(SIGNOFF) sim crossings/crossings.toml ac --corner slow_low_passives --samples 0 --at vincm=$$vincm; \
	done > build/crossings/ac_input_cm.log 2>&1
	@grep -hE "^[a-z0-9_]+ [a-z_]+( [a-z_]+=[0-9.]+)*:" build/crossings/*.log

picture: doc/misquad_vdba.png

# outside CI: the datasheet plots, from tt runs of three benches and the model's records
MATPLOTLIB := matplotlib==3.11.2
AC_RUN := build/signoff/misquad.sim.ac/spec/ac/tt
WAKE_DATA := build/signoff/misquad.sim.wake/spec/wake/tt_vincm_0.5/wake.dat
NOISE_DATA := build/signoff/misquad.sim.noise/spec/noise/tt/noise_bp.dat

# Every wake row at the deck's own input common mode has mismatch samples, so
# --samples 0 alone runs only the 0.3 V row. --at vincm=0.5 gives the nominal run.
plots: all picture
	$(PYTHON) -m pip install -q $(MATPLOTLIB)
	$(SIGNOFF) sim signoff/misquad.toml ac --corner tt --samples 0
	$(SIGNOFF) sim signoff/misquad.toml wake --corner tt --samples 0 --at vincm=0.5
	$(SIGNOFF) sim signoff/misquad.toml noise --corner tt --samples 0
	$(PYTHON) scripts/datasheet_plots.py simulated --ac $(AC_RUN) --wake $(WAKE_DATA) --noise $(NOISE_DATA) --out doc
	$(PYTHON) scripts/datasheet_plots.py model --records doc/records --out doc

# the datasheet table, from the last whole run of each configuration. report.json
# does not record the commit, so TABLE_RUN names it, for example
# make table TABLE_RUN="signoff run signoff/misquad.toml of commit 1577024"
table:
	@test -n "$(TABLE_RUN)" || { echo 'make table: name the runs and their commit in TABLE_RUN="..."' >&2; exit 1; }
	$(PYTHON) scripts/datasheet_table.py --run "$(TABLE_RUN)" \
	  --values signoff/misquad.toml build/signoff/misquad/spec/values.csv \
	  --values signoff/margin.toml build/signoff/margin/spec/values.csv \
	  --values signoff/vdba.toml build/signoff/vdba/spec/values.csv \
	  -o doc/datasheet_table.rst

# outside CI: the model's long records and the live Q change, written to doc/records/
records: all
	$(PYTHON) model/records.py --jobs 4

check: test signoff

clean:
	rm -rf build
