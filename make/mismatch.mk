# Mismatch and start-up runs, recorded outside CI

MISMATCH_CONFIG := tests/mismatch/mismatch.toml
MISMATCH_JOBS ?= 2
MISMATCH_RUNS := m4_leak cfb release held_droop held_landing island_charge offset_frame offset offset_dark2

# Each run's corner and sample count. The offset runs are cut from 30 samples
# to 12, 4 and 2 to keep each run within one to two hours. One sample of the
# 1 ms integration takes 4.5 to 7 minutes, one of the landing run on its bias
# fixture about 2, and one of the two-frame offset_frame run 65 to 80 at its
# tight current and charge tolerances, so its 12 samples take between two and
# three hours on 6 cores.
MISMATCH_ARGS_m4_leak := --corner ff_hot --samples 200
MISMATCH_ARGS_cfb := --corner tt --samples 200
MISMATCH_ARGS_release := --corner ss_cold,ff_hot --samples 0
MISMATCH_ARGS_held_droop := --corner ff_hot --samples 0
MISMATCH_ARGS_held_landing := --corner tt,ss_cold,ff_hot --samples 30
MISMATCH_ARGS_island_charge := --corner ff_hot --samples 0
MISMATCH_ARGS_offset := --corner ff_hot --samples 2
MISMATCH_ARGS_offset_dark2 := --corner ff_hot --samples 4
MISMATCH_ARGS_offset_frame := --corner ff_hot --samples 12

# The landing run plays the sequencer with a one-row frame, so that every row
# shares as the last row of a frame does
build/sequencer_landing.vec: rtl/sequencer.sv bench/sequencer_playback.sv make/mismatch.mk
	@mkdir -p $(@D)
	iverilog -g2012 -Psequencer_playback.ROWS=1 -Psequencer_playback.FRAME_CYCLES=100 \
	  -Psequencer_playback.STOP_NS=72000.0 -o build/sequencer_landing.vvp rtl/sequencer.sv bench/sequencer_playback.sv
	vvp -n build/sequencer_landing.vvp +out=$@

.PHONY: mismatch

# Run every bench once, two simulations at a time, and fail if any run failed
mismatch: all build/sequencer_landing.vec
	@mkdir -p build/mismatch
	@status=0; \
	$(foreach run,$(MISMATCH_RUNS),\
	echo "signoff sim $(MISMATCH_CONFIG) $(run) $(MISMATCH_ARGS_$(run)) -j $(MISMATCH_JOBS)"; \
	signoff sim $(MISMATCH_CONFIG) $(run) $(MISMATCH_ARGS_$(run)) -j $(MISMATCH_JOBS) --out build/mismatch/$(run) \
	  > build/mismatch/$(run).log 2>&1 || { echo "error: $(run) failed or missed a budget"; status=1; }; \
	cat build/mismatch/$(run).log;) \
	exit $$status
