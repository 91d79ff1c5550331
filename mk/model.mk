# HOOT model

MODEL_DIR := build/model
MODEL_SOURCES := model/hoot_noise_pkg.sv model/hoot_model.sv model/hoot_model_tb.sv

.PHONY: model

model: $(MODEL_DIR)/hoot_model_tb

# Build the testbench around the model and the logic. The logic carries no
# timescale of its own, so it takes the model's.
$(MODEL_DIR)/hoot_model_tb: $(LOGIC_RTL) $(MODEL_SOURCES)
	@echo "model: verilating $(notdir $^)"
	@mkdir -p $(MODEL_DIR)
	@verilator --binary --timing --sched-zero-delay --timescale 1ns/1fs -O2 -j 2 \
	  --top-module hoot_model_tb --Mdir $(MODEL_DIR)/obj -o Vhoot_model_tb \
	  $^ > $(MODEL_DIR)/verilator.log 2>&1 \
	  || { cat $(MODEL_DIR)/verilator.log; exit 1; }
	@cp $(MODEL_DIR)/obj/Vhoot_model_tb $@
	@echo "model: wrote $@"
