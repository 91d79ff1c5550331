# HOOT logic

LOGIC_RTL := rtl/hoot_pkg.sv rtl/hoot_sync.sv rtl/hoot_tester_count.sv rtl/hoot_logic.sv
COSIM_DIR := build/cosim
LOGIC_TEST_DIR := build/logic_test
COSIM_PORTS := VL_DATA(,din,20,0) VL_DATA(,dout,18,0) VL_DATA(,dcode,16,0)

.PHONY: cosim test-logic test-cosim

cosim: $(COSIM_DIR)/hoot_cosim.so $(COSIM_DIR)/hoot_cosim_model.spice

# Build the d_cosim library. vlnggen names its output after a .v source only,
# so from .sv sources it writes a file called .so, which is renamed here. The
# port order that vlnggen took is checked against the instance in
# spice/hoot_logic.spice.
$(COSIM_DIR)/hoot_cosim.so: $(LOGIC_RTL) rtl/hoot_cosim.sv
	@echo "cosim: verilating $(notdir $^)"
	@rm -rf $(COSIM_DIR)/vlnggen
	@mkdir -p $(COSIM_DIR)/vlnggen
	@cd $(COSIM_DIR)/vlnggen && ngspice -n vlnggen -- --top-module hoot_cosim \
	  $(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $(COSIM_DIR)/vlnggen/.so || { cat $(COSIM_DIR)/vlnggen/vlnggen.log; \
	  echo "cosim: vlnggen wrote no library"; exit 1; }
	@ports="$$(cat $(COSIM_DIR)/vlnggen/_obj_dir/inputs.h $(COSIM_DIR)/vlnggen/_obj_dir/outputs.h \
	  $(COSIM_DIR)/vlnggen/_obj_dir/inouts.h | grep -v '^/\*' | tr '\n' ' ')"; \
	  test "$$ports" = "$(COSIM_PORTS) " || { \
	  echo "cosim: vlnggen took the ports as $$ports, not $(COSIM_PORTS)"; exit 1; }
	@mv $(COSIM_DIR)/vlnggen/.so $@
	@echo "cosim: wrote $@"

# Write the model line that benches include
$(COSIM_DIR)/hoot_cosim_model.spice: $(COSIM_DIR)/hoot_cosim.so
	@printf '* HOOT logic model\n.model hoot_cosim_model d_cosim simulation="%s" delay=10p\n' \
	  $(abspath $<) > $@
	@echo "cosim: wrote $@"

# Lint the logic with every warning
$(LOGIC_TEST_DIR)/lint.ok: $(LOGIC_RTL) rtl/hoot_cosim.sv
	@echo "test-logic: linting rtl/"
	@mkdir -p $(LOGIC_TEST_DIR)
	@verilator --lint-only --quiet -Wall --top-module hoot_cosim $^
	@touch $@

# Build the unit testbench with random initial state, so that reset is tested
$(LOGIC_TEST_DIR)/obj/Vhoot_logic_tb: $(LOGIC_RTL) tests/logic/hoot_logic_tb.sv
	@echo "test-logic: verilating the testbench"
	@mkdir -p $(LOGIC_TEST_DIR)
	@verilator --binary --timing --sched-zero-delay --timescale 1ps/1ps -j 2 \
	  --x-assign unique --x-initial unique \
	  --top-module hoot_logic_tb --Mdir $(LOGIC_TEST_DIR)/obj -o Vhoot_logic_tb \
	  $^ > $(LOGIC_TEST_DIR)/verilator.log 2>&1 \
	  || { cat $(LOGIC_TEST_DIR)/verilator.log; exit 1; }

$(LOGIC_TEST_DIR)/hoot_reset_tb.vvp: $(LOGIC_RTL) tests/logic/hoot_reset_tb.sv
	@mkdir -p $(LOGIC_TEST_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s hoot_reset_tb $^

test-logic: $(LOGIC_TEST_DIR)/lint.ok $(LOGIC_TEST_DIR)/obj/Vhoot_logic_tb $(LOGIC_TEST_DIR)/hoot_reset_tb.vvp
	$(LOGIC_TEST_DIR)/obj/Vhoot_logic_tb +verilator+rand+reset+2 +verilator+seed+11
	vvp -n $(LOGIC_TEST_DIR)/hoot_reset_tb.vvp

# Run the d_cosim decks in their own folder, where the VCD is written
test-cosim: cosim
	@mkdir -p $(COSIM_DIR)/smoke
	cd $(COSIM_DIR)/smoke && ngspice -n -b $(CURDIR)/tests/logic/cosim_smoke.sp
	cd $(COSIM_DIR)/smoke && ngspice -n -b $(CURDIR)/tests/logic/cosim_tester.sp
