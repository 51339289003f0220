# MERILO

MERILO is a clock multiplier IP for SKY130 at 1.8 V. It takes a 100 MHz reference and drives the
0.5 pF core clock spine at N times the reference, N = 8 to 12 (0.8 to 1.2 GHz). A three-stage
current-starved ring is pulse injection-locked on every reference edge. The pulse closes an NMOS
switch across one ring inverter at the crossing where its input falls and its output rises, so a
late ring is pulled forward and an early one back, and the phase error of either sign is cut back
once per reference cycle. A digital frequency-tracking loop trims the ring's free-running
frequency through an 8-bit current DAC until the detector sees the ring's edge at its zero.

```
            ┌ pulse_gen ──────────────┐          ┌ ring_osc ─────────────────┐
 ref_in ──► │ squarer, replica stage, ├──gate───►│ ring, band bank, switch,  ├─q0─► output_buffer ─► clk_out
 100 MHz    │ pulse gate, pd_clk copy │◄─itune,──┤ restorers, tail and bias  ├─q1─► divider ─divclk─┐
            └──┬────────┬─────────────┘   vcas   └─────────────┬─────────────┘                      │
               │ refclk └─pd_clk─► phase_detector ◄─ph2, ph0───┘                                    │
               │                        └─late───────────────────────────────────────────────────┐  │
               ▼                                                                                 ▼  ▼
         merilo_ctrl (SystemVerilog, co-simulated through d_cosim) ◄────────────────────────────────────
      dac[3:0] and fifteen segment lines ─► tune_dac ─► itune
      inj_en ─► pulse_gen, b[2:0] ─► pulse_gen and ring_osc
```

The logic searches the band and the DAC code by counting divclk over 64-cycle windows, then
finishes with a fine step that counts the detector's beats against the free-running ring, so the
code lands within one LSB before injection is enabled. Tracking then runs at a fixed gain of
1/16 LSB a decision and toggles between two neighbouring codes. The top four DAC bits are fifteen
equal segments whose enables are decoded in the logic and buffered like the other logic outputs.

## Results

The ring oscillator is drawn (`layout/ring_osc.py`, picture in `doc/ring_osc_layout.png`) and
every bench that holds it simulates its extraction; the other blocks are schematics with
estimated wire loads. The columns for this revision come from one run of `.ci/run` on a clean
clone of it (`signoff run` on `signoff/ring_osc.toml` and `signoff/merilo.toml`). The fourth-cut
columns are the previous revision's clean-clone run, before the DAC's charge-balanced steering,
run T and the warm fraction, and are kept for comparison. Figures marked model come from the C++
loop model fitted to that run's block benches. The blocks bench runs the inject and zero decks
and prints their figures; the standalone inject bench runs only at the supply and temperature
crossings, and the standalone zero bench not at all.

| Figure | Limit | Fourth cut tt / ss_hot / ff_cold | This revision tt / ss_hot / ff_cold | Bench |
|---|---|---|---|---|
| Lowest frequency, slowest band (GHz) | ≤ 0.8 | 0.523 / 0.426 / 0.672 | 0.523 / 0.426 / 0.672 | ring |
| Highest frequency, fastest band (GHz) | ≥ 1.2 | 1.533 / 1.336 / 1.822 | 1.533 / 1.335 / 1.822 | ring |
| Least band overlap (%) | ≥ 5 | 13.9 / 10.4 / 16.7 | 13.8 / 10.3 / 16.7 | ring |
| Injection β, late / early | 0.5 to 1.2 | 0.94, 0.88 / 0.73, 0.73 / 1.10, 0.99 | 0.94, 0.88 / 0.73, 0.73 / 1.10, 1.00 | blocks (inject) |
| Restoring zeros over one ring period | 1 | 1 / 1 / 1 | 1 / 1 / 1 | blocks (inject) |
| Detector zero from the injection zero, worst (ps) | ≤ 10 | 21.1 / 20.8 / 30.6 (missed) | 21.1 / 20.8 / 30.7 (missed) | blocks (zero) |
| Detector polarity at ±30 ps, N = 8 and 12 | 1 | 1 / 1 / 1 | 1 / 1 / 1 | blocks (zero) |
| Injection pulse width at the switch gate (ps) | ≤ 200 | 112.1 / 137.9 / 95.3 | 112.1 / 138.0 / 95.3 | pulse |
| Code step kick beyond one LSB's share, 127/128 and 119/120 (ps) | ≤ 5 | 13.9 / 11.2 / 18.3 (scratch runs) | 1.80 / 2.91 / 1.92 | dac_step |
| Cold start to within 30 ps, worst of N = 8 to 12 and 8 phases (µs, model) | ≤ 20 | 8.85 / 8.92 / 9.54 | 8.83 / 8.92 / 9.49 | blocks |
| Supply-induced jitter, 5 mV at 1 MHz (ps pp, model) | ≤ 50 | 3.36 / 10.52 / 2.24 | 3.36 / 8.00 / 2.25 | blocks |
| Closed loop locked (settling run and transistor cycles) | 1 | 1 / 1 / 1 | 1 / 1 / 1 | loop |
| Run A, first error asked 30 ps, after its aim runs (ps) | 25 to 35 | 31.1 / 31.0 / 31.6 | 31.1 / 30.8 / 30.8 | loop |
| Transistor step response, pre-injection error (ps) | | -50.0, -6.9, -0.1 / -51.6, -15.6, -5.4 / -50.2, -16.3, -3.0 | -49.6, -9.8, -0.8 / -51.0, -14.5, -4.4 / -50.9, -12.9, -2.6 | loop |
| Model against transistors on the 50 ps step (%) | ≤ 20 | 9.7 / 3.1 / 7.9 | 10.1 / 2.0 / 13.5 | loop |
| Toggle codes on transistors (late, early) | | 107, 108 / 116, 117 / 115, 116 | 108, 109 / 117, 118 / 116, 117 | loop |
| Code changes in run T's 16-cycle window | ≥ 2 | | 4 / 4 / 5 | loop |
| Run T's mean code less the free-running balance (codes) | ≤ 1 | | -0.89 / -1.28 (missed) / +0.54 | loop |
| Time-interval error, run T (ps pp) | | | 15.9 / 17.8 / 17.7 | loop |
| The same over the two fixed toggle codes (ps pp) | | 16.4 / 21.8 / 14.8 | 15.7 / 16.4 / 14.6 | loop |
| β times the worst detector mismatch deviation (ps) | | 2.7 / 6.9 / 2.2 | 2.7 / 6.9 / 2.2 | loop |
| Deterministic jitter on transistors (ps pp) | ≤ 30 | 19.1 / 28.7 / 17.0 (fixed codes) | 18.6 / 24.7 / 19.9 (run T) | loop |
| Output move 9 to 12 edges after +20 mV on vddr (ps) | | -7.5 / -9.7 / -5.0 | -7.5 / -9.6 / -5.0 | loop |
| The same in the model (ps, model) | | -6.9 / -10.6 / -4.8 | -6.8 / -15.6 / -4.6 | loop |
| Power at 1.0 GHz into 0.5 pF (mW) | ≤ 10 | 4.02 | 4.02 | loop |
| Ring area (µm², bounding box) | stretch, none | 4842 | 4842 | ring_osc.toml |

The fourth-cut kick figures come from the dac_step bench run on a copy of that revision, not
from its CI run. In this revision the DAC's worst carry error over 30 mismatch samples is 0.272
LSB (limit 0.5, `dac_carry`), its major-carry settling 1.5 ns at tt (5.9 before), the
detector's offset 31.6 to 37.9 ps at 3σ of 30 samples (stretch, no limit, `detector`), and the
worst deviation of the loop bench's 30 detector seeds from nominal 2.86, 9.42 and 2.01 ps. The
divider counts exactly 8 and 12 at both band ends at every corner. The logic bench passes 13 of
its 14 cases: `divclk_near_sample` drops lock with the parameters regenerated after the DAC
fix, and is listed in `signoff/pending` with what was found. The reset test finds no unknown
output bit. The logic bench reads `tests/cases/merilo_tt.params`, made by
`model/make_params.sh` from tt runs on the extracted ring, as its first line says.

### The drawn ring

`signoff run signoff/ring_osc.toml` finds no DRC error in Magic's full rules or the kit's
KLayout deck, matches the layout to `spice/ring_osc.spice` in netgen, and meets the ring's own
`band_overlap` row on the extracted ring at every corner; it ends `SIGNOFF PASS`. The three
slices are 14.6 µm apart, each an inverter with its injection pair (the switch on the ph2 to
ph0 inverter, idle copies on the other two), its restorer and its band bank with each
capacitor beside its switch. The ring nodes run on three met3 tracks of equal length and
carry 28.7, 30.3 and 29.2 fF of extracted wiring (ph1 also holds the detector's load copy),
where the schematic carried 5 fF. The ring went from 0.85 and 0.76 of its schematic range on
the first extraction back to the schematic's range by removing the fixed caps and raising the
tail mirror from 12 to 13.5; the injection switch went from 5 to 4.6 µm to hold β under 1.2 at
ff_cold (design notes, Fourth cut). The planted layout fault, a missing via stack between a
band switch and its capacitor, fails LVS.

The crossings of the supply and temperature ranges are rows too: on the extracted ring the
bands cover 0.404 to 1.326 GHz with 12.1 % least overlap at ss, 1.71 V and -40 °C, and 0.701
to 1.806 GHz with 14.6 % at ff, 1.71 V and 125 °C. β is judged there as well: 1.35 and 1.32 at
ss, 1.71 V and -40 °C, above the 1.2 limit after three recorded attempts (design notes, Fifth
cut), and 0.58 and 0.54 at ff, 1.71 V and 125 °C. The loop bench at those two points (`make
crossings`, outside CI) locks at both. Its deterministic jitter is 25.7 ps at ss, 1.71 V and
-40 °C and 33.7 ps at ff, 1.71 V and 125 °C, over the 30 ps limit where the injection is
weakest (β 0.58); the toggle sits 0.41 and 0.94 codes from the free-running balance (design
notes, Closed loop at the crossings). The ring's supply sensitivity is
read with a resolution 22 to 134 times finer than the figure.

The deterministic jitter now comes from run T, a closed-loop transistor run in which tracking
changes the code four or five times inside its window, plus β times the worst detector
mismatch deviation. The DAC's charge-balanced steering brought the kick of a code step from
11 to 18 ps down to 1.8 to 2.9 ps, and the margin at ss_hot from 1.3 to 5.3 ps. The detector
still decides on what the switch leaves (T2): run T's toggle sits 0.89 codes below the
free-running balance at tt, 1.28 below at ss_hot and 0.54 above at ff_cold, where β is above 1.
A detector on the switch's own charge, kept as a candidate patch with its figures in the
design notes, puts its zero within 7.5 ps at every corner and crossing, but its mismatch at
ss_hot is still too large. The model's supply path is checked against a transistor run with
+20 mV on vddr in lock at every corner (the two rows above); at ss_hot the model now moves
6 ps more than the transistors, which is listed as a find.

The planted faults are caught: the logic's dropped saturation fail, the miswired pulse chain
(width over 5 ns), the weak detector clock (the held-on NMOS of pd_clk's gate copy at 0.6 µm)
and the ring's missing band-switch via. Random jitter is not estimated yet. Every row not met
stands in `signoff/pending`.

### Run time

On this 8-core host (AMD EPYC, 2.2 GHz) a whole `.ci/run` on a clean clone with an empty HOME
took 39 minutes of wall time, within the 40 allowed but over the 30 aimed at. `make signoff`
runs the ring's configuration beside the IP's: the IP's spec check took 2280 s and its fault
runs 42 s, the ring's spec check 1007 s alongside. It ended `SIGNOFF OPEN` (IP) and
`SIGNOFF PASS` (ring).

| Command bench | Wall time a corner (min) | CPU time a corner (min) | `minutes` |
|---|---|---|---|
| blocks | 13.48 to 15.92 | 16.03 to 19.74 | 20 |
| loop | 34.97 to 36.18 | 50.43 to 56.44 | 48 |
| logic | 0.1, once | 0.01 | none |

The bench times are taken by the bench itself while the whole run shares the eight cores. Run
alone at one corner with one other corner beside it, the loop bench's serial chain took 13.8
(tt), 14.9 (ss_hot) and 12.4 minutes (ff_cold), under the 15 allowed; in CI, three corners of
four workers each share the host with the block benches, so each takes about 35 minutes. The
run's CPU time was not summed.

## How the closed loop is judged

The whole loop on transistors costs about 15 CPU seconds a reference cycle on a 2 GHz host, so
the 64 cycles that the lock flag needs alone take 16 minutes a corner. The specification allows
two runs in its place, and `benches/loop.sh` makes them at every corner:

- The settling run is the C++ loop model (`model/`), which wraps the Verilated logic and is
  fitted to block runs made in the same bench at the same corner (ring table and supply
  sensitivity, one-pulse phase transfer, the switch gate's and the restorer's moves with vddr,
  detector zero, DAC settling and code-step kick, detector mismatch). It starts from the preset codes and the
  transistor run's starting error, reaches the lock flag, holds it for 64 cycles and takes a
  50 ps reference step. Its step response is its difference from a second run from the same
  start without the step, so the model's own code toggle drops out.
- The transistor runs hold every block as transistors and the logic co-simulated through
  d_cosim, warm-started at the band from the ring table and the low code of the model's toggle.
  A free run at that code measures how far the ring inside the whole IP runs from the table
  (7 to 8 codes, about 1 %, faster at the three corners), and the code moves by that offset.
  Each run starts in lock. It stops 0.2 ns before the first pulse, reads the free-running
  ring's q0 edges, and delays the reference edges from the first pulse on (and the supply step
  with them) so that the first pulse finds the ring at the inject bench's zero phase plus a
  chosen error.
  - Runs B start at the zero, four side by side at two codes below the moved code, the code
    itself and one above it, then if needed up to two batches of three codes further along the
    side where the decisions point, until a code reading late sits next to the code above it
    reading early. Those two codes are the tracking toggle.
  - Run A asks for 30 ps late at the moved code. Its first error is read against where the run
    settles, so it is aimed from the first error of run B at the same code, and a run still
    more than 5 ps off is aimed again from its own (three runs at most). It is judged over
    edges 11 to 13 and takes the 50 ps reference step at edge 15.
  - Run T starts at the zero on the toggle's lower code with the integrator's fraction at
    15/16 (the warm preset carries it), so tracking moves the code from its first decision,
    and runs 26 reference cycles. Its window is every cycle after the first pulse.
  - Two more runs at run A's code start at the zero, one of them taking +20 mV on vddr 2 ns
    after edge 12. They run in the second batch, beside runs A and T.
  - Up to four ngspice runs go at once, one thread and one folder each. The logic spends seven
    reference edges in start-up, so six of them come every 2 ns. The transistor runs take a
    6 ps maximum step with the KLU solver, which moves no figure of run A by 1 ps against a
    5 ps step at any corner.

Every error is the pre-injection error, the last output edge before a reference edge against
its slot, taken from its mean over the judged window. `loop.locked` is 1 when the settling run
locks and holds, every judged transistor cycle counts exactly N output cycles, run A's first
error lies within 5 ps of 30 ps and is at least halved in its window, the error after the step
is at least halved within two cycles, and the toggle pair is found with the late decision on
the lower code. `loop.step_error_pct` is the largest difference between the transistor and
model step responses over the three cycles after the step, in percent of the 50 ps step. It is
printed only when run A's window lies within 2 ps of its mean. `loop.dj_pp_ps` is the
time-interval error of every output edge over run T's window, peak to peak, plus β times the
worst deviation of 30 fixed-seed detector mismatch samples from the nominal offset (β the larger
of the inject bench's two). It is printed only when tracking changed the code at least twice in
that window; the code is read from the DAC's input lines at every reference edge.
`loop.toggle_offset_codes` is run T's mean code over its window less the ring's free-running
balance, interpolated between the free-running periods that the two toggle codes' runs B read
before their first pulse. `loop.supply_move_ps` is the move of the
pre-injection error over edges 21 to 24, nine to twelve edges after the vddr step, against the
run without the step, printed beside the model's `model_supply_move_ps`, read the same way. `loop.power_mw` is taken over run A's judged cycles.

The blocks bench runs the same ring, inject, zero, DAC and code-step decks and the model, without the
detector's mismatch seeds, so its model takes the nominal detector. The rows on injection and
the detector zero read the inject and zero figures that it prints. The model's ring
parameters, its supply sensitivity among them, come from the extracted ring's benches at the
same corner.

## Use

```
make test    # the project's own tests, then signoff run on ring_osc.toml and merilo.toml
make layout  # build/layout/ring_osc.gds from layout/ring_osc.py
make layout-png  # redraws doc/ring_osc_layout.png from the GDS
make lock    # block runs, loop model and transistor runs at tt, prints their figures
make blocks  # block runs and the loop model at tt
make zero    # detector zero against the injection zero at tt
make crossings  # the loop bench at ss, 1.71 V, -40 C and ff, 1.71 V, 125 C, side by side
make supply  # the two supply runs in lock at tt against the model's supply step
make flow    # the logic through the stock OpenROAD flow, timed at the slow and fast libraries
```

`make` builds the loop measurement, the logic's co-simulation library
(`build/cosim/merilo_cosim.so`, Verilator through ngspice's `vlnggen`), the loop model and the
logic bench. `make test-meas`, `make test-model`, `make test-logic` and `make reset-test` run the
short tests alone.

## Tools

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, g++ and make,
Python 3 with venv (`make layout` installs gdstk 1.0.2 from PyPI into `build/venv`), Magic,
netgen and KLayout (which `signoff` runs for the drawn ring, and whose Python draws the layout
picture), the SKY130 kit under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd),
OpenROAD-flow-scripts in `$FLOW_HOME` with its Yosys and OpenROAD (the logic's flow), and
`signoff`, the sign-off command of this machine. The flow's own `make lvs` fails as installed on
sky130hd, so `flow/run.sh` stops at the routed design and its timing, and the logic's layout is
not checked by LVS. `signoff run` runs every bench at the tt,
ss_hot and ff_cold corners and holds each figure to the specification. Only its last line `SIGNOFF PASS` is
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
| `layout/` | The ring's layout script (gdstk), its make rules and the script that draws its picture |
| `flow/` | The logic's OpenROAD flow: design configuration, SDC, post-CTS repair and the slack script |
| `signoff/` | Sign-off configurations (`merilo.toml`, `ring_osc.toml`), locked limits and the pending list |
| `doc/` | Design review table, design notes, the ring's layout picture (`ring_osc_layout.png`, generated by `layout/plot_layout.py`) and a candidate detector not in the product (`candidates/`) |
