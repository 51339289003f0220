COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/merilo_cosim.so
COSIM_TOP     := rtl/merilo_cosim.sv
COSIM_SOURCES := $(filter-out $(COSIM_TOP),$(wildcard rtl/*.sv))
VLNGGEN       := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its library after the first argument that ends in .v and
# skips .sv files, so the top file is linked in under a .v name. Verilator
# still reads it as SystemVerilog. vlnggen exits cleanly when Verilator
# fails, so the rule checks that the library was written.
$(COSIM_LIB): $(COSIM_TOP) $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(COSIM_TOP)) $(COSIM_DIR)/merilo_cosim.v
	cd $(COSIM_DIR) && ngspice -b $(VLNGGEN) -- -j 2 --top-module merilo_cosim merilo_cosim.v $(abspath $(COSIM_SOURCES))
	test -f $@
