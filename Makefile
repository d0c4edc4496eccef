# Misquad build, main simulation and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CTRL_NETLIST := build/ctrl/misquad_ctrl.spice
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all sim check test signoff clean

PROBE_NETLIST := build/bench/misquad_probe.sp

all: $(CTRL_NETLIST) $(PROBE_NETLIST)

# control logic: synthesis to kit cells, then the generated SPICE netlist
build/ctrl/misquad_ctrl.json: rtl/misquad_ctrl.sv flow/ctrl_synth.tcl
	TMPDIR=/tmp yosys -q -c flow/ctrl_synth.tcl

$(CTRL_NETLIST): build/ctrl/misquad_ctrl.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py build/ctrl/misquad_ctrl.json --cells $(KIT_CELLS) -o $@

# CM loop-break copy of the filter for the cmfb bench
$(PROBE_NETLIST): spice/misquad.sp spice/misquad_vdba.sp spice/misquad_ota.sp scripts/probe_netlist.py
	$(PYTHON) scripts/probe_netlist.py -o $@

# the main job: f0 and Q at each qsel setting, typical corner
sim: all
	$(SIGNOFF) sim signoff/misquad.toml ac --corner tt

test:
	$(PYTHON) -m unittest discover -s tests -p "test_*.py" -v

signoff: all
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

check: test signoff

clean:
	rm -rf build
