# Tomlux column readout

CELLS := pixel row_driver column_load column_bias dds
CONFIG := signoff/tomlux.toml
CORNER ?= tt
BENCHES := transfer noise offset wake power loop frame readout model
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Python environment of the build. Its bin comes first on PATH, so the
# sign-off's post and command benches run in it too. pip refuses to install
# into a system Python marked as externally managed, as Debian's is.
VENV := build/venv
VENV_PACKAGES := 'numpy>=2' scipy pytest
BASE_PYTHON ?= python3
PYTHON ?= python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := build/layout/pixel.gds build/layout/column_load.gds build/layout/dds.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv netlists layouts layout-pictures rtl check test signoff clean $(BENCHES)

all: venv netlists layouts rtl

venv: $(VENV)/installed

# Start from scratch in case an earlier install stopped part way
$(VENV)/installed:
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check $(VENV_PACKAGES)
	touch $@

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# Netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "error: $@ has no subcircuit $*"; rm -f $@; exit 1; }

# Draw one core cell into build/layout/CELL.gds
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "error: layout/$*.tcl wrote no $@"; exit 1; }

rtl: build/sequencer.vvp build/sequencer_frame.vec build/sequencer_readout.vec

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Record the sequencer's row-0 controls for the benches that play them back:
# three frames from reset for the frame bench, and row 0 read back to back (a
# one-row frame) for the readout bench. The readout bench drops the landing
# shares, so that its reads keep their times from reset.
build/sequencer_frame.vec: rtl/sequencer.sv bench/sequencer_playback.sv Makefile
	@mkdir -p $(@D)
	iverilog -g2012 -o build/sequencer_frame.vvp rtl/sequencer.sv bench/sequencer_playback.sv
	vvp -n build/sequencer_frame.vvp +out=$@

build/sequencer_readout.vec: rtl/sequencer.sv bench/sequencer_playback.sv Makefile
	@mkdir -p $(@D)
	iverilog -g2012 -Psequencer_playback.ROWS=1 -Psequencer_playback.FRAME_CYCLES=100 \
	  -Psequencer_playback.LAND_SHARES=0 -Psequencer_playback.STOP_NS=36000.0 -o build/sequencer_readout.vvp rtl/sequencer.sv bench/sequencer_playback.sv
	vvp -n build/sequencer_readout.vvp +out=$@

# Pictures of the drawn cells for the datasheet, made outside CI and committed
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
layout-pictures: $(LAYOUTS)
	for cell in pixel column_load dds; do \
	  klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/$$cell.gds -rd lyp=$(LYP) \
	    -rd png=doc/$${cell}_layout.png || exit 1; done

# Runs recorded outside CI: the crossings and the mismatch runs
-include make/*.mk

# Python steps of those runs
sequencer-flow model-linearity model-frame datasheet-plots: venv

# Run one bench at one corner
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: venv
	$(PYTHON) -m pytest -v tests

# Sign off every configuration at once, each on its share of the cores, print
# their logs in turn, and fail if any of them fails. The column's sign-off is
# the long one and sets the wall time, so the three cells' sign-offs run at the
# lowest priority and take the cores that it leaves idle.
SIGNOFF_CORES := signoff/tomlux.toml:8:0 signoff/pixel.toml:3:19 signoff/column_load.toml:3:19 signoff/dds.toml:1:19

signoff: all
	@mkdir -p build/logs
	@pids=""; logs=""; for entry in $(SIGNOFF_CORES); do config=$${entry%%:*}; \
	  rest=$${entry#*:}; cores=$${rest%:*}; niceness=$${rest#*:}; \
	  log=build/logs/signoff-$$(basename $$config .toml).log; logs="$$logs $$log"; \
	  nice -n $$niceness signoff run -j $$cores $$config > $$log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $$logs; exit $$status

check: all test signoff

clean:
	rm -rf build
