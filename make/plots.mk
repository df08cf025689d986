# Datasheet plots, drawn outside CI

RUNS ?= build/signoff/tomlux/spec
MODEL_RUNS ?= $(RUNS)
PLOTS_DIR ?= doc
PLOT_OPTIONS ?=

.PHONY: datasheet-plots

# Draw every plot from one sign-off run. The model bench may come from a
# separate run (MODEL_RUNS=build/signoff/tomlux.sim.model/spec), and
# PLOT_OPTIONS=--no-model leaves its plot out.
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py $(RUNS) $(PLOTS_DIR) --model $(MODEL_RUNS) $(PLOT_OPTIONS)
