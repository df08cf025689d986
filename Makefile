# Tomlux column readout

CELLS := pixel row_driver column_load column_bias dds
CONFIG := signoff/tomlux.toml
CORNER ?= tt
BENCHES := transfer noise offset wake power loop frame readout
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists rtl check test signoff clean $(BENCHES)

all: netlists rtl

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "error: $@ has no subcircuit $*"; rm -f $@; exit 1; }

# Draw one core cell into build/layout/CELL.gds
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "error: layout/$*.tcl wrote no $@"; exit 1; }

rtl: build/sequencer.vvp build/sequencer_frame.vec

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Record the sequencer's row-0 controls over two frames for the frame bench
build/sequencer_frame.vec: rtl/sequencer.sv bench/sequencer_playback.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o build/sequencer_playback.vvp $^
	vvp -n build/sequencer_playback.vvp +out=$@

# Run one bench at one corner
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run $(CONFIG)

check: all test signoff

clean:
	rm -rf build
