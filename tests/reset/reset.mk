RESET_DIR := build/reset

.PHONY: reset-test
reset-test:
	@mkdir -p $(RESET_DIR)
	@iverilog -g2012 -s reset_tb -o $(RESET_DIR)/reset_tb.vvp tests/reset/reset_tb.sv $(filter-out rtl/merilo_cosim.sv,$(wildcard rtl/*.sv))
	@vvp -n $(RESET_DIR)/reset_tb.vvp > $(RESET_DIR)/reset.log || { cat $(RESET_DIR)/reset.log; exit 1; }
	@cat $(RESET_DIR)/reset.log
	@grep -Eq '^reset_unknowns = [0-9]+$$' $(RESET_DIR)/reset.log
