# MERILO

MERILO is a clock multiplier IP for SKY130 at 1.8 V. It takes a 100 MHz reference and drives the
0.5 pF core clock spine at N times the reference, N = 8 to 12 (0.8 to 1.2 GHz). A three-stage
current-starved ring is pulse injection-locked on every reference edge, so its phase error is cut
back once per reference cycle. A digital frequency-tracking loop trims the ring's free-running
frequency through an 8-bit current DAC until the detector sees the ring's edge at its zero.

```
 ref_in ─► pulse_gen ─pd_clk──────────► phase_detector ─late─┐
  100 MHz     │ pulse (gated edge)           ▲ q2            │
              │ refclk    ┌──────────── ring_osc ───q0─► output_buffer ─► clk_out (0.5 pF)
              │           │ replica stage, pulse former, switch, band bank, restorers
              │           │   ▲ itune  ▲ b[2:0]      └─q1─► divider ─divclk─┐
              ▼           │   │        │                                    │
         merilo_ctrl ◄────┼───┼────────┼────────────────────────────────────┘
   (SystemVerilog, co-simulated through d_cosim) ─ dac[7:0] ─► tune_dac ─► itune
```

## Results

Every figure is from a schematic simulation with estimated wire loads; no layout is drawn yet.
Runs are `signoff sim signoff/merilo.toml BENCH --corner CORNER` on this tree.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest frequency, slowest band (GHz) | ≤ 0.8 | 0.622 | 0.671 | 0.610 | ring |
| Highest frequency, fastest band (GHz) | ≥ 1.2 | 1.347 | 1.481 | 1.252 | ring |
| Least band overlap (%) | ≥ 5 | 14.0 | 11.6 | 14.1 | ring |
| DAC span in frequency, band 3 | 1.25 aim | 1.256 | 1.238 | 1.248 | ring |
| Injection pulse width at the switch gate (ps) | ≤ 200 | 99.5 | 120.9 | 76.8 | pulse |
| Divider counts N = 8 and 12 at both band ends | exact | yes | yes | yes | divider |
| Closed loop locked, N = 10 | 1 | 1 | not centred | not centred | loop |
| Deterministic jitter (ps pp) | ≤ 30 | 72.2 (missed) | not centred | not centred | loop |
| Power at 1.0 GHz into 0.5 pF (mW) | ≤ 10 | 3.60 | | | loop |
| Detector offset, 30 mismatch samples (ps, 3 sigma) | stretch | 2.5 | | | detector |
| Loop run time, 160 reference cycles, one core (min) | 25 budget | 16 | | | loop |

Rows that are not yet met or built stand in `signoff/pending` with their reasons. Random jitter,
supply-induced jitter, cold start and the model's agreement come from the C++ loop model, which
is not built yet.

## Use

```
make lock    # closed loop on transistors at tt, prints its figures
make test    # the project's own tests, then signoff run signoff/merilo.toml
```

`make` builds the loop measurement and the logic's co-simulation library
(`build/cosim/merilo_cosim.so`, Verilator through ngspice's `vlnggen`).

## Tools

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, g++ and make, the SKY130 kit
under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd), and `signoff`, the sign-off
command of this machine. `signoff run` runs every bench at the tt, ss_hot and ff_cold corners and
holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off. A run
that ends `SIGNOFF OPEN` has every failure on the pending list and is not signed off.

## Layout of the tree

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block, and the top `merilo` |
| `rtl/` | Control logic in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice benches; `loop.sh` runs the closed loop |
| `meas/` | Loop measurement in C++ and its tests |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design review table and design notes |
