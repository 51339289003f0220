CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BIN := build/bin
MEAS := meas/raw.cpp meas/loop.cpp
CALC := meas/calc.cpp meas/figures.cpp

.PHONY: all test test-meas test-calc signoff lock blocks zero supply crossings clean

all: $(BIN)/loopmeas $(BIN)/test_meas $(BIN)/loopcalc $(BIN)/test_calc cosim

# MEASUREMENT
$(BIN)/loopmeas: meas/loopmeas.cpp $(MEAS) meas/raw.hpp meas/loop.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/loopmeas.cpp $(MEAS)

$(BIN)/test_meas: meas/test_meas.cpp $(MEAS) meas/raw.hpp meas/loop.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/test_meas.cpp $(MEAS)

$(BIN)/loopcalc: meas/loopcalc.cpp $(CALC) meas/calc.hpp meas/figures.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/loopcalc.cpp $(CALC)

$(BIN)/test_calc: meas/test_calc.cpp $(CALC) meas/calc.hpp meas/figures.hpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/test_calc.cpp $(CALC)

# LOGIC CO-SIMULATION
include rtl/cosim.mk
include model/model.mk
include tests/reset/reset.mk
include tests/logic/logic.mk
include layout/layout.mk
include doc/plot/plot.mk
include flow/flow.mk

# TESTS
test-meas: $(BIN)/test_meas
	cd build && ./bin/test_meas

# The tests run the built loopcalc beside them.
test-calc: $(BIN)/test_calc $(BIN)/loopcalc
	./$(BIN)/test_calc

# Every configuration in signoff/, side by side. Both run, and either failing
# fails; the ring's log follows the IP's. The ring's run takes two cores, so
# that the IP's closed-loop chain is not slowed by more runs than cores.
signoff: all
	@mkdir -p build
	signoff run -j 2 signoff/ring_osc.toml > build/ring_osc_signoff.log 2>&1 & ring=$$!; \
	signoff run signoff/merilo.toml; ip=$$?; \
	wait $$ring; cell=$$?; cat build/ring_osc_signoff.log; test $$cell -eq 0 && test $$ip -eq 0

test: all test-meas test-calc test-model test-logic signoff

lock: all
	signoff sim signoff/merilo.toml loop --corner tt

blocks: all
	signoff sim signoff/merilo.toml blocks --corner tt

clean:
	rm -rf build

# DESIGN BENCHES OUTSIDE SIGN-OFF
zero:
	signoff sim signoff/merilo.toml zero --corner tt

# The two transistor runs at run A's code with and without +20 mV on vddr,
# against the model's supply step, outside CI. Figures in build/supply/.
supply: all
	LOOP_PART=supply signoff sim signoff/merilo.toml loop --corner tt --out build/supply

# The closed loop at the supply and temperature crossings, outside CI. The two
# points run side by side; each one's figures land in build/crossings/.
crossings: all
	@mkdir -p build/crossings
	signoff sim signoff/merilo.toml loop --corner ss_hot --at temp=-40 --out build/crossings/ss_cold \
	> build/crossings/ss_1v71_m40.log 2>&1 & a=$$!; \
	signoff sim signoff/merilo.toml loop --corner ff_cold --at temp=125 --at vdd=1.71 --out build/crossings/ff_hot \
	> build/crossings/ff_1v71_125.log 2>&1 & b=$$!; \
	wait $$a; x=$$?; wait $$b; y=$$?; \
	grep -h -E '^row ' build/crossings/*.log; test $$x -eq 0 && test $$y -eq 0

# The loop bench at the typical corner on a copy of the project whose detector
# inputs are swapped, outside CI: it must print locked = 0. Figures in
# build/polarity/.
polarity:
	rm -rf build/polarity
	mkdir -p build/polarity/project
	git ls-files | rsync -a --files-from=- . build/polarity/project
	cd build/polarity/project && patch -p1 < tests/faults/detector_inputs_swapped.patch && $(MAKE) all
	-cd build/polarity/project && signoff sim signoff/merilo.toml loop --corner tt --out ../run > ../loop.log 2>&1
	grep -h -E '^(locked|lock_cycle|run_l_(lock_held|count_ok|toggle_ok|code_low|code_high)) = ' build/polarity/run/spec/loop/tt/command.log
	grep -q '^locked = 0$$' build/polarity/run/spec/loop/tt/command.log
