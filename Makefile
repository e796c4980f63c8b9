PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := pod_driver pad_rx ctle rx_bias strobe_rx strobe_dly clk_buf clk_div slicer_bank dac demux
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

APT_PACKAGES := make tcl patch python3-pip
TOOLS := ngspice xschem yosys iverilog verilator signoff

.PHONY: all setup netlists lane crossed blocks test unit signoff clean rtl

all: netlists

netlists: $(NETLISTS)

# xschem leaves the top .subckt line commented, so it is opened here
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $*.sch
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# packages first, so that a fresh machine needs nothing else
setup:
	@command -v tclsh >/dev/null && command -v patch >/dev/null && $(PYTHON) -m pip --version >/dev/null 2>&1 || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES) >/dev/null; }
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

lane: setup netlists
	signoff sim signoff/hydas.toml lane --corner tt

# off the locked corners, so test leaves it out
crossed: setup netlists
	tclsh benches/crossed.tcl

# every block's own bench at the locked corners, beside the sign-off
blocks: setup netlists
	tclsh benches/crossed.tcl -corners "tt ss ff" -dir build/blocks

unit: setup
	tclsh tb/shell.tcl
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

test: setup netlists rtl unit signoff

rtl: setup
	@mkdir -p build/rtl
	@rm -f build/rtl/stat.txt
	@TMPDIR=/tmp yosys -qq -l build/rtl/synth.log -s rtl/synth.ys
	@awk '/ cells$$/ { print "cells = " $$1; found = 1; exit } END { exit !found }' build/rtl/stat.txt

clean:
	rm -rf build
