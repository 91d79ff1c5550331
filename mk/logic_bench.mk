# HOOT logic bench

LOGIC_BENCH_DIR := build/logic_bench
LOGIC_BENCH_SOURCES := model/hoot_noise_pkg.sv model/hoot_model.sv tests/logic/hoot_logic_model_tb.sv

.PHONY: logic-bench logic-bench-build

logic-bench-build: $(LOGIC_BENCH_DIR)/hoot_logic_model_tb $(LOGIC_BENCH_DIR)/hoot_reset_tb.vvp

# Build the bench around the model with the logic
$(LOGIC_BENCH_DIR)/hoot_logic_model_tb: $(LOGIC_RTL) $(LOGIC_BENCH_SOURCES)
	@echo "logic-bench: verilating $(notdir $^)"
	@mkdir -p $(LOGIC_BENCH_DIR)
	@verilator --binary --timing --sched-zero-delay --timescale 1ns/1fs -O2 -j 2 \
	  --top-module hoot_logic_model_tb --Mdir $(LOGIC_BENCH_DIR)/obj -o Vhoot_logic_model_tb \
	  $^ > $(LOGIC_BENCH_DIR)/verilator.log 2>&1 \
	  || { cat $(LOGIC_BENCH_DIR)/verilator.log; exit 1; }
	@cp $(LOGIC_BENCH_DIR)/obj/Vhoot_logic_model_tb $@
	@echo "logic-bench: wrote $@"

# Build the reset test for Icarus
$(LOGIC_BENCH_DIR)/hoot_reset_tb.vvp: $(LOGIC_RTL) tests/logic/hoot_reset_tb.sv
	@mkdir -p $(LOGIC_BENCH_DIR)
	@iverilog -g2012 -Wall -Wno-timescale -o $@ -s hoot_reset_tb $^
	@echo "logic-bench: wrote $@"

# Run both at the tt and ss_cold frequencies
logic-bench: logic-bench-build
	python3 scripts/logic_bench.py
