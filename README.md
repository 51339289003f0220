# MERILO

MERILO is a clock multiplier IP for SKY130 at 1.8 V. It takes a 100 MHz reference and drives the
0.5 pF core clock spine at N times the reference, N = 8 to 12 (0.8 to 1.2 GHz). A three-stage
current-starved ring is pulse injection-locked on every reference edge. The pulse closes an NMOS
switch across one ring inverter at the crossing where its input falls and its output rises, so a
late ring is pulled forward and an early one back, and the phase error of either sign is cut back
once per reference cycle. A digital frequency-tracking loop trims the ring's free-running
frequency through an 8-bit current DAC until the detector sees the ring's edge at its zero.

```
 ref_in ─► pulse_gen ─pd_clk──────────► phase_detector ─late─┐
  100 MHz     │ pulse (gated edge)           ▲ q2            │
              │ refclk    ┌──────────── ring_osc ───q0─► output_buffer ─► clk_out (0.5 pF)
              │           │ replica stage, pulse former, two-sided switch, band bank, restorers
              │           │   ▲ itune  ▲ b[2:0]      └─q1─► divider ─divclk─┐
              ▼           │   │        │                                    │
         merilo_ctrl ◄────┼───┼────────┼────────────────────────────────────┘
   (SystemVerilog, co-simulated through d_cosim)
      dac[3:0] and fifteen segment lines ─► tune_dac ─► itune
```

The logic searches the band and the DAC code by counting divclk over 64-cycle windows, then
finishes with a fine step that counts the detector's beats against the free-running ring, so the
code lands within one LSB before injection is enabled. Tracking then runs at a fixed gain of
1/16 LSB a decision and toggles between two neighbouring codes. The top four DAC bits are fifteen
equal segments whose enables are decoded in the logic and buffered like the other logic outputs.

## Results

RESULTS_TABLE

## How the closed loop is judged

The whole loop on transistors costs about 15 CPU seconds a reference cycle on a 2 GHz host, so
the 64 cycles that the lock flag needs alone take 16 minutes a corner. The specification allows
two runs in its place, and `benches/loop.sh` makes them at every corner:

- The settling run is the C++ loop model (`model/`), which wraps the Verilated logic and is
  fitted to block runs made in the same bench at the same corner (ring table, one-pulse phase
  transfer, detector zero, DAC settling, detector mismatch). It starts from the preset codes and
  the transistor run's starting error, reaches the lock flag, holds it for 64 cycles and takes a
  50 ps reference step.
- The transistor runs hold every block as transistors and the logic co-simulated through
  d_cosim, warm-started at the band from the ring table and the low code of the model's toggle.
  Each starts in lock: a short run up to the first pulse gives the free-running ring's q0 edges,
  and the reference is shifted so that the first pulse finds the ring at the inject bench's
  zero phase plus a chosen error. Run A starts 30 ps late, is judged over three cycles, and
  takes the 50 ps reference step. Runs B start at the zero on other codes, the first one jumped
  by the detuning that run A shows, until two neighbouring codes give detector decisions on
  opposite sides, so both codes of the tracking toggle are measured. The logic spends seven
  reference edges in start-up, so six of them come every 2 ns.

`loop.locked` is 1 when the settling run locks and holds, every judged transistor cycle counts
exactly N output cycles, the starting error is pulled within 30 ps (and at least halved), and
the pre-injection error after the step is at least halved within two cycles. `loop.dj_pp_ps` is the time-interval error of every output edge over
the judged cycles of the two toggle codes, peak to peak, plus β times the worst deviation of 30
fixed-seed detector mismatch samples from the nominal offset (β the larger of the inject bench's
two). `loop.step_error_pct` is the largest difference between the transistor and model step
responses over the three cycles after the step, in percent of the 50 ps step. Both are the
pre-injection error at each reference edge, taken against its mean before the step. `loop.power_mw` is taken over run A's judged cycles.

The model uses the schematic ring's supply sensitivity until the ring is extracted.

## Use

```
make test    # the project's own tests, then signoff run signoff/merilo.toml
make lock    # block runs, loop model and transistor runs at tt, prints their figures
make blocks  # block runs and the loop model at tt
make zero    # detector zero against the injection zero at tt
```

`make` builds the loop measurement, the logic's co-simulation library
(`build/cosim/merilo_cosim.so`, Verilator through ngspice's `vlnggen`), the loop model and the
logic bench. `make test-meas`, `make test-model`, `make test-logic` and `make reset-test` run the
short tests alone.

## Tools

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, g++ and make,
the SKY130 kit under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd), and `signoff`,
the sign-off command of this machine. `signoff run` runs every bench at the tt, ss_hot and
ff_cold corners and holds each figure to the specification. Only its last line `SIGNOFF PASS` is
signed off. A run that ends `SIGNOFF OPEN` has every failure on the pending list and is not
signed off.

## Layout of the tree

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and the top `merilo` |
| `rtl/` | Control logic in SystemVerilog and its co-simulation wrapper |
| `model/` | Event-driven C++ loop model around the Verilated logic, logic bench cases, tests |
| `benches/` | ngspice benches; `loop.sh` runs the block runs, the model and the transistor runs |
| `meas/` | Transistor loop measurement in C++ and its tests |
| `tests/` | Reset test and logic testbench, typical model parameters, planted faults |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design review table and design notes |
