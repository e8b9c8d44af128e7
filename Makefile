PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist generated test tran signoff powerup clean

all: netlist

netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "unresolved symbol in $@"; exit 1; }

# committed beside their generators, typed out again here
generated:
	$(PYTHON) scripts/cap_array.py spice/exg_caps.spice
	$(PYTHON) scripts/hints.py benches/hints

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest

test: netlist $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

tran: netlist
	signoff sim signoff/exg_channel.toml tran --corner tt --samples 0

signoff: netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

powerup: netlist
	signoff sim sim/powerup.toml powerup --corner tt --at range=0,1

clean:
	rm -rf build
