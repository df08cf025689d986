# Corner crossings, run once outside CI

CROSSINGS_CONFIG := tests/crossings/crossings.toml
CROSSINGS_CORNERS := ss_cold_rclow ff_hot_lowvdd ff_hot_rchigh
CROSSINGS_BENCHES := transfer readout wake loop power
CROSSINGS_DIR := build/crossings
CROSSINGS_RUNS := $(foreach corner,$(CROSSINGS_CORNERS),$(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_DIR)/$(corner)/$(bench).log))

# The wake rows hold at both ends of the temperature range, as in the sign-off
crossings_at_wake := --at temp=0,70

.PHONY: crossings

# Run with make -j2 to keep to two simulations at once
crossings: $(CROSSINGS_RUNS)
	@echo "crossings: figures of every run"
	@for log in $(CROSSINGS_RUNS); do \
	  echo "== $$log (exit $$(cat $$log.status))"; \
	  grep -E '^[a-z_]+ [a-z_]+( temp=[0-9.]+)?: ' $$log || echo "   no figure printed"; \
	done
	@failed=0; for log in $(CROSSINGS_RUNS); do \
	  test "$$(cat $$log.status)" = 0 || { echo "crossings: $$log failed"; failed=1; }; \
	done; exit $$failed

# Run one bench at one crossing, and keep its log and exit status even when it fails
$(CROSSINGS_DIR)/%.log: | all
	@mkdir -p $(@D)
	@echo "crossings: $(notdir $*) at $(patsubst %/,%,$(dir $*))"
	status=0; signoff sim $(CROSSINGS_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	  $(crossings_at_$(notdir $*)) -j 1 --out $(CROSSINGS_DIR)/$*.out > $@.part 2>&1 || status=$$?; \
	  echo $$status > $@.status; mv $@.part $@; tail -3 $@
