MODEL_DIR     := build/model
MODEL_VDIR    := $(MODEL_DIR)/verilated
MODEL_RTL     := $(filter-out rtl/merilo_cosim.sv,$(wildcard rtl/*.sv))
MODEL_ROOT    := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_CXX     := g++
MODEL_FLAGS   := -O2 -std=c++17 -Wall -Wextra
MODEL_INCLUDE := -isystem $(MODEL_VDIR) -isystem $(MODEL_ROOT)/include -isystem $(MODEL_ROOT)/include/vltstd
MODEL_LOGIC   := $(MODEL_VDIR)/Vmerilo_ctrl__ALL.a $(MODEL_VDIR)/libverilated.a
MODEL_BLOCKS  := model/params.cpp model/measure.cpp model/analog.cpp model/options.cpp model/noise.cpp
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_LOOP    := $(MODEL_BLOCKS) model/loop.cpp model/cases.cpp

.PHONY: model test-model

all: model
model: $(BIN)/merilo_model $(BIN)/merilo_logic $(BIN)/test_model

# VERILATED LOGIC
# Verilator's own makefile builds the logic, held to the same compiler and -O2.
$(MODEL_LOGIC) &: $(MODEL_RTL) model/model.mk
	rm -rf $(MODEL_VDIR)
	mkdir -p $(MODEL_VDIR)
	verilator --cc --build -j 2 --no-timing -Wno-fatal --top-module merilo_ctrl -Mdir $(MODEL_VDIR) \
	  -MAKEFLAGS "CXX=$(MODEL_CXX) OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" $(MODEL_RTL)
	test -f $(MODEL_VDIR)/Vmerilo_ctrl__ALL.a

# PROGRAMS
$(BIN)/merilo_model: model/figures.cpp $(MODEL_LOOP) $(MODEL_HEADERS) $(MODEL_LOGIC)
	@mkdir -p $(BIN)
	$(MODEL_CXX) $(MODEL_FLAGS) $(MODEL_INCLUDE) -o $@ model/figures.cpp $(MODEL_LOOP) $(MODEL_LOGIC) -pthread

$(BIN)/merilo_logic: model/logic_bench.cpp $(MODEL_LOOP) $(MODEL_HEADERS) $(MODEL_LOGIC)
	@mkdir -p $(BIN)
	$(MODEL_CXX) $(MODEL_FLAGS) $(MODEL_INCLUDE) -o $@ model/logic_bench.cpp $(MODEL_LOOP) $(MODEL_LOGIC) -pthread

$(BIN)/test_model: model/test_model.cpp $(MODEL_BLOCKS) $(MODEL_HEADERS)
	@mkdir -p $(BIN)
	$(MODEL_CXX) $(MODEL_FLAGS) -o $@ model/test_model.cpp $(MODEL_BLOCKS)

# TESTS
test-model: $(BIN)/test_model $(BIN)/merilo_model $(BIN)/merilo_logic
	./$(BIN)/test_model $(BIN)/merilo_model $(BIN)/merilo_logic tests/cases/merilo_tt.params
