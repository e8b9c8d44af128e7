PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := sim/crossings.toml

# a subset by hand, as in make crossings BENCHES=tran CORNERS=sf_hot
BENCHES ?= $(shell $(PYTHON) -c 'import sys, tomllib; print(*(b["name"] for b in tomllib.load(open(sys.argv[1], "rb"))["bench"]))' $(CROSSINGS))
CORNERS ?=
comma := ,
# power-up corners: those asked for, or every corner of sim/powerup.toml; each runs in both ranges
POWERUP_CORNERS = $(or $(subst $(comma), ,$(CORNERS)),$(shell $(PYTHON) -c 'import sys, tomllib; print(*(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' sim/powerup.toml))

.PHONY: all netlist layout generated test tran signoff datasheet powerup crossings model-test record clean

all: netlist layout

netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "unresolved symbol in $@"; exit 1; }

# the drawn core, and the schematic that its layout is matched against: the
# hand-written exg_core with the capacitor array and the two drawn cells
layout: build/layout/exg_core.gds build/spice/exg_core.spice

build/layout/exg_core.gds: layout/exg_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > exg_core.log 2>&1
	@! grep -q '^Error' $(@D)/exg_core.log || { cat $(@D)/exg_core.log; exit 1; }
	@test -s $@ || { cat $(@D)/exg_core.log; echo "no $@"; exit 1; }

build/spice/exg_core.spice: spice/exg_core.spice spice/exg_caps.spice build/spice/epfp_ota.spice build/spice/pseudo_res.spice
	{ grep -v '^\.include' spice/exg_core.spice; cat $(filter-out spice/exg_core.spice,$^); } > $@

# the picture of the drawn core in the README, committed beside its generator
doc/exg_core_layout.png: build/layout/exg_core.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@

# committed beside their generators, typed out again here
generated:
	$(PYTHON) scripts/cap_array.py spice/exg_caps.spice
	$(PYTHON) scripts/hints.py benches/hints

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest klayout matplotlib

test: netlist layout $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

tran: netlist layout
	signoff sim signoff/exg_channel.toml tran --corner tt --samples 0

signoff: netlist layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the table from the runs that make signoff left, the plots from runs of their own
datasheet: netlist layout $(VENV)/bin/pytest
	@status=0; \
	$(VENV)/bin/python scripts/datasheet_table.py || status=1; \
	$(VENV)/bin/python scripts/datasheet_plots.py || status=1; \
	exit $$status

powerup: netlist layout
	@mkdir -p build/powerup
	@: > build/powerup/summary.txt; \
	for method in gear trap; do \
	  signoff sim sim/powerup.toml powerup --samples 0 -j 2 --at range=0,1 -D method=$$method \
	    $(if $(CORNERS),--corner $(CORNERS)) --out build/powerup/$$method > build/powerup/$$method.txt 2>&1; \
	  sed -n "s/^powerup /$$method /p" build/powerup/$$method.txt >> build/powerup/summary.txt; \
	done; \
	cat build/powerup/summary.txt; \
	cases=$$(awk '{print $$2, $$3}' build/powerup/summary.txt | sort -u | wc -l); \
	finished=$$(awk '$$4 ~ /^otao_/ {print $$2, $$3}' build/powerup/summary.txt | sort -u | wc -l); \
	echo "$$finished of $$cases cases finished with one method or both"; \
	test "$$cases" -eq $(words $(POWERUP_CORNERS) $(POWERUP_CORNERS)) && test "$$finished" -eq "$$cases"

# a bench is run in both ranges when its deck reads the range parameter
crossings: netlist layout
	@mkdir -p build/crossings
	@: > build/crossings/summary.txt; status=0; \
	for bench in $(BENCHES); do \
	  ranges=; grep -q '{[^}]*range' benches/$$bench.sp && ranges='--at range=0,1'; \
	  signoff sim $(CROSSINGS) $$bench --samples 0 -j 2 $$ranges $(if $(CORNERS),--corner $(CORNERS)) \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 || status=1; \
	  tee -a build/crossings/summary.txt < build/crossings/$$bench.txt; \
	done; exit $$status

# the real-number model and its testbench; vvp exits non-zero on $fatal, and
# a FAIL line fails the target as well
MODEL := model/exg_channel.sv

model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_exg_channel.vvp $(MODEL) model/tb_exg_channel.sv
	@status=0; vvp -n build/model/tb_exg_channel.vvp > build/model/tb_exg_channel.log 2>&1 || status=1; \
	cat build/model/tb_exg_channel.log; \
	! grep -q FAIL build/model/tb_exg_channel.log || status=1; exit $$status

# a 60 s ECG record with noise, a 1 Hz sine and a 300 mV electrode step
record: $(VENV)/bin/pytest
	@mkdir -p build/record
	iverilog -g2012 -o build/record/tb_record.vvp $(MODEL) model/tb_record.sv
	vvp -n build/record/tb_record.vvp +record=build/record/record.txt
	$(VENV)/bin/python scripts/record_noise.py build/record/record.txt

clean:
	rm -rf build
