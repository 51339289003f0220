LOGIC_TEST_DIR := build/logic

.PHONY: test-logic
test-logic:
	@mkdir -p $(LOGIC_TEST_DIR)
	@iverilog -g2012 -s logic_tb -o $(LOGIC_TEST_DIR)/logic_tb.vvp tests/logic/logic_tb.sv $(filter-out rtl/merilo_cosim.sv,$(wildcard rtl/*.sv))
	@vvp -n $(LOGIC_TEST_DIR)/logic_tb.vvp > $(LOGIC_TEST_DIR)/logic.log || { cat $(LOGIC_TEST_DIR)/logic.log; exit 1; }
	@cat $(LOGIC_TEST_DIR)/logic.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC_TEST_DIR)/logic.log
