# HOOT datasheet sweeps and plots, outside CI

DATASHEET_DIR := build/datasheet
DATASHEET_CONFIG ?= $(CONFIG)
PLOTS_DIR := doc/plots
SWEEP_CORNERS := tt ss_cold
ALL_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: sweeps plots plot-setup

# Run the model bench at the sweep corners and the sensitivity bench at every
# corner. Each run is kept, so a rerun of the sweeps reuses them.
$(DATASHEET_DIR)/model_%/done: | all
	@rm -rf $(@D)
	signoff sim $(DATASHEET_CONFIG) model --corner $* --samples 0 --out $(@D)
	@touch $@

$(DATASHEET_DIR)/sensitivity_%/done: | all
	@rm -rf $(@D)
	signoff sim $(DATASHEET_CONFIG) sensitivity --corner $* --samples 0 --out $(@D)
	@touch $@

DATASHEET_RUNS := $(SWEEP_CORNERS:%=$(DATASHEET_DIR)/model_%/done) \
                  $(ALL_CORNERS:%=$(DATASHEET_DIR)/sensitivity_%/done)

# Sweep the model and write the tables and requirements
sweeps: $(DATASHEET_RUNS)
	python3 scripts/plot_datasheet.py sweep --runs $(DATASHEET_DIR) --out $(PLOTS_DIR)

# Plot the tables
plot-setup:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib

plots: plot-setup
	python3 scripts/plot_datasheet.py plot --tables $(PLOTS_DIR) --out $(PLOTS_DIR)
