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
All come from `signoff run signoff/merilo.toml` (the run that CI makes), except the detector
offset, which is the stretch row's 3 sigma from the same run.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest frequency, slowest band (GHz) | ≤ 0.8 | 0.622 | 0.671 | 0.610 | ring |
| Highest frequency, fastest band (GHz) | ≥ 1.2 | 1.347 | 1.481 | 1.252 | ring |
| Least band overlap (%) | ≥ 5 | 14.0 | 11.6 | 14.1 | ring |
| DAC span in frequency, bank code 011 | 1.25 aim | 1.256 | 1.238 | 1.248 | ring |
| Ring supply sensitivity (%/V) | 15 aim | 3.1 | 5.8 | 5.9 | ring |
| Injection pulse width at the switch gate (ps) | ≤ 200 | 101.7 | 120.9 | 76.8 | pulse |
| Divider counts N = 8 and 12 at both band ends | exact | yes | yes | yes | divider |
| Closed loop locked, N = 10 | 1 | 1 | 1 | 1 | loop |
| Phase error at the first injection (ps) | | 99.3 | -2.0 | -137.1 | loop |
| Lock flag set, reference cycle after injection | | 67 | 67 | 67 | loop |
| Phase error at the injection instants, last 64 cycles (ps) | ±30 | 13.0 | -19.3 | -10.6 | loop |
| Deterministic jitter (ps pp) | ≤ 30 | 64.9 (missed) | 65.0 (missed) | 77.1 (missed) | loop |
| Power at 1.0 GHz into 0.5 pF (mW) | ≤ 10 | 3.66 | 3.53 | 3.83 | loop |
| Loop CPU time, 160 reference cycles, one core (min) | 25 budget | 16.3 | 15.3 | 17.8 | loop |
| Detector offset, 30 mismatch samples (ps, 3 sigma) | stretch | 2.56 | | | detector |

The closed loop starts from preset codes in tracking and runs 160 reference cycles at N = 10.
The first reference edge is placed so that the ring starts about 100 ps late at tt. At the other
corners it starts wherever its free-running phase falls, as the table shows. The loop is locked
when the lock flag is set and held to the end, every one of the last 64 reference cycles holds
exactly 10 output cycles, and the output's phase error at the injection instants stays within
30 ps of its settled value. The preset codes come from a
search of the free-running ring at that corner, which stands in for the band and DAC search until
the logic has it. Rows that are not yet met or built stand in `signoff/pending` with their
reasons. Random jitter, supply-induced jitter, cold start and the model's agreement come from
the C++ loop model, which is not built yet.

## Use

```
make lock    # closed loop on transistors at tt, prints its figures
make test    # the project's own tests, then signoff run signoff/merilo.toml
make zero    # detector zero against the injection's reach at tt (not in sign-off)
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
