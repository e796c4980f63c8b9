PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := pod_driver pad_rx ctle rx_bias strobe_rx strobe_dly clk_buf clk_div slicer_bank dac demux
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists lane test unit signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem leaves the top .subckt line commented, so it is opened here
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $*.sch
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

lane: netlists
	signoff sim signoff/hydas.toml lane --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

test: netlists unit signoff

clean:
	rm -rf build
