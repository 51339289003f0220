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
A cold start waits 384 reference cycles (3.84 µs) after reset for the DAC's bias and the ring's
tail before its band search, while a warm start from preset codes, which serves a restart with
the supplies already up, does not. An N above 12 is refused: the failure flag rises, injection
stays off and the codes hold.

## Results

The ring oscillator is drawn (`layout/ring_osc.py`, picture in `doc/ring_osc_layout.png`) and
every bench that holds it simulates its extraction. The other blocks are schematics with
estimated wire loads, which one subcircuit (`merilo_wires` in `spice/merilo.spice`) holds for
the whole IP and for the inject and zero benches. The columns come from `.ci/run` on clean
clones (`signoff run` on `signoff/ring_osc.toml` and `signoff/merilo.toml`). The previous
revision's column is the clean-clone run of f6cc63f. This revision's column is the clean-clone
run of d085b79, which redesigned the DAC (four times the current, a share of the ring's tail
diode, bias lines filtered near 100 kHz behind a start-up timer), runs run K once more when it
misses the carry, puts the ring bench's computed stop times on a 10 ps grid and doubles
signoff's time-outs; the commits after it change only the documents, the pictures, the pending
list's reasons, the IP configuration's time-out multiplier (`patience`, 2 to 3) and run K's
keep test, which now calls the jitter's own toggle judgement with the same outcome, so they
leave every figure as it was. Figures marked model come from the C++
loop model fitted to that run's block benches. The blocks bench runs the inject, zero and
dac_step decks and prints their figures, so the standalone inject deck runs only at the supply
and temperature crossings, and the standalone zero and dac_step decks not at all.

| Figure | Limit | Previous revision (run of f6cc63f) tt / ss_hot / ff_cold | This revision (run of d085b79) tt / ss_hot / ff_cold | Bench |
|---|---|---|---|---|
| Lowest frequency, slowest band (GHz) | ≤ 0.8 | 0.514 / 0.419 / 0.659 | 0.526 / 0.427 / 0.680 | ring |
| Highest frequency, fastest band (GHz) | ≥ 1.2 | 1.415 / 1.232 / 1.682 | 1.433 / 1.241 / 1.714 | ring |
| Least band overlap (%) | ≥ 5 | 15.8 / 12.9 / 18.0 | 14.5 / 11.6 / 16.5 | ring |
| Period drift at band 3, code 128, 30 to 600 ns (codes) | | 0.002 / 0.007 / 0.013 | 0.000 / 0.001 / 0.002 | ring |
| Injection β, late / early | 0.5 to 1.2 | 0.94, 0.89 / 0.79, 0.76 / 1.06, 0.97 | 0.94, 0.88 / 0.79, 0.76 / 1.07, 0.97 | blocks (inject) |
| Restoring zeros over one ring period | 1 | 2 / 1 / 2 (missed) | 2 / 1 / 2 (missed at tt and ff_cold) | blocks (inject) |
| Detector zero from the injection zero, worst (ps) | ≤ 10 | 12.6 / 18.1 / 26.6 (missed) | 12.7 / 18.0 / 27.1 (missed) | blocks (zero) |
| Detector polarity at ±30 ps, N = 8 and 12 | 1 | 1 / 1 / 1 | 1 / 1 / 1 | blocks (zero) |
| Injection pulse width at the switch gate (ps) | ≤ 200 | 111.2 / 139.2 / 93.7 | 111.2 / 137.6 / 95.1 | pulse |
| Lead of pd_clk over the switch gate, least (ps) | ≥ 0 | 18.2 / 22.8 / 14.9 | 18.2 / 21.3 / 15.1 | pulse |
| Code step kick beyond one LSB's share, 127/128 and 119/120 (ps) | ≤ 5 | 1.60 / 3.03 / 2.18 | 1.33 / 1.06 / 2.36 | blocks (dac_step) |
| Start-up from a 1 µs supply ramp to within one LSB (µs) | ≤ 3.84 | 1.75 / 2.13 / 1.36 | 1.54 / 2.23 / 1.17 | blocks (startup) |
| Cold start to within 30 ps, worst of N = 8 to 12 and 8 phases (µs, model) | ≤ 20 | 12.48 / 12.46 / 13.46 | 12.49 / 12.66 / 13.18 | blocks |
| The same on the committed typical block parameters with this run's start-up (µs, model, tt) | ≤ 20 | 12.54 | 12.54 | coldstart |
| Supply-induced jitter, 5 mV at 1 MHz (ps pp, model) | ≤ 50 | 2.21 / 3.79 / 1.74 | 10.68 / 2.71 / 1.65 | blocks |
| Integrated jitter 10 kHz to 50 MHz, estimate (ps rms, model, tt) | ≤ 8 (stretch 6) | 23.2 (missed) | 5.21 (stretch met) | blocks |
| Ring free-running phase noise at 1 MHz, estimate (dBc/Hz, tt) | | -94.0 | -94.0 | blocks |
| Closed loop locked on transistors (run L through the lock flag) | 1 | 1 / 1 / 1 | 1 / 1 / 1 | loop |
| Run L: start code, lock flag's cycle after the first pulse, cycles judged after it | | 162, 65, 25 / 178, 65, 25 / 159, 65, 25 | 146, 65, 25 / 166, 65, 25 / 138, 65, 25 | loop |
| Run L toggle codes, code changes after the flag | | 163/164, 7 / 178/179, 5 / 161/162, 8 | 147/148, 8 / 167/168, 8 / 140/141, 8 | loop |
| Run L mean code less the IP's balance (codes, signed) | ≤ 1 (magnitude) | -1.41 / -2.15 / -0.18 (missed at tt and ss_hot) | -1.07 / -0.97 / -0.23 (missed at tt) | loop |
| Run K toggle codes, code changes in its window | | 127/128, 4 / 127/128, 4 / 127/128, 2 | 127/128, 5 / 127/128, 3 / 127/128, 5 | loop |
| Time-interval error, run L after the flag / run K (ps pp) | | 12.6, 19.2 / 13.3, 22.6 / 15.1, 14.6 | 15.6, 11.7 / 17.0, 17.6 / 13.9, 16.2 | loop |
| Detector term, late / early (ps a reference cycle) | | 4.99, 3.54 / 11.56, 5.30 / 6.04, 4.06 | 5.10, 3.53 / 11.65, 5.21 / 6.21, 4.08 | loop |
| β times the worst detector mismatch deviation (ps) | | 2.69 / 7.46 / 2.13 | 2.70 / 7.47 / 2.15 | loop |
| Deterministic jitter on transistors (ps pp) | ≤ 30 | 24.23 / 34.20 / 21.09 (missed at ss_hot) | 20.67 / 29.27 / 22.37 | loop |
| Locked phase of the whole IP at zero detuning less the inject bench's zero (ps) | ±5 | -0.13 / -4.19 / +4.85 | +2.55 / -0.45 / +4.27 | loop |
| Transistor step response, pre-injection error (ps) | | -49.2, -6.4, +0.1 / -49.9, -13.6, -3.0 / -51.4, -7.0, -2.4 | -48.6, -5.3, +1.2 / -47.6, -9.5, +0.8 / -50.7, -6.3, -1.0 | loop |
| Model against transistors on the 50 ps step (%) | ≤ 20 | 11.1 / 0.4 / 31.3 (missed at ff_cold) | 14.7 / 8.5 / 20.7 (missed at ff_cold) | loop |
| Power at 1.0 GHz into 0.5 pF (mW) | ≤ 10 | 4.11 | 4.38 | loop |
| Ring area (µm², bounding box) | stretch, none | 5154 | 5154 | ring_osc.toml |

The logic's rows are met in both runs: its bench passes all of its 16 cases (two of them the
non-convergence cases that the specification asks for, and the N = 13 and N = 15 cases), and
the reset test finds no unknown output bit. The logic's flow runs once and prints its figures
from the routed design (`flow/run.sh`, extracted parasitics):

| Flow figure | Limit | Previous revision (run of f6cc63f) | This revision (run of d085b79) |
|---|---|---|---|
| Routing and antenna violations | 0 | 0 | 0 |
| Worst setup / hold slack, slow library (ss, 100 °C, 1.60 V), 5 % derate (ns) | ≥ 0 | 0.425 / 0.152 | 0.425 / 0.152 |
| Worst setup / hold slack, fast library (ff, -40 °C, 1.95 V), 5 % derate (ns) | ≥ 0 | 1.502 / 0.106 | 1.502 / 0.106 |

The kit's sky130_fd_sc_hd has no 125 °C library, so the slow timing is at 100 °C. The flow's
`make lvs` fails as installed and is left out, so the logic's layout is not checked by LVS.

The closed loop locks through the lock flag on transistors at every corner (run L), and the
deterministic jitter, the worse of run L's toggle and a toggle across the DAC's 127/128 carry
(run K) plus the detector term as the ring drives the detector, meets the 30 ps limit at every
corner: 20.67, 29.27 and 22.37 ps, with 0.7 ps of margin at ss_hot, where the detector term is
11.65 ps. Run K missed the carry on its first run at tt (128/129) and ff_cold (held on 128), and
its second run, a step and half a step over, toggled 127/128 at both; its first run's figures
are printed as `run_k_first_*`. The toggle sits 1.07 codes (tt), 0.97 (ss_hot) and 0.23
(ff_cold) below the IP's free-running balance, where the detector's zero meets the settled
error, so `toggle_offset` stays pending at tt, as do the model's agreement at ff_cold (20.7 %),
the second restoring zero, the detector zero and β at ss, 1.71 V and -40 °C. The DAC's worst
carry error over 30 mismatch samples is 0.281 LSB (limit 0.5, `dac_carry`), the detector's
offset 31.6 to 37.9 ps at 3σ of 30 samples (stretch, no limit, `detector`), and the worst
deviation of the loop bench's 30 detector seeds from nominal 2.86, 9.42, 2.01 ps. The divider
counts exactly 8 and 12 at both band ends at every corner. The logic bench and the coldstart
bench read `tests/cases/merilo_tt.params`, made by `model/make_params.sh` from tt runs on the
extracted ring before the plate holds, as its first line says, with the start-up line added by
the same generator from a later tt run; the coldstart bench replaces that line with its own
run's start-up, so its 12.54 µs rests on block parameters from before the DAC's redesign.

`make polarity` ran the loop bench at tt on a copy with ph2 and ph0 swapped at the detector,
outside CI, on an earlier revision with the DAC before its redesign (about 31 CPU minutes
then), and was not rerun on this one: the lock flag still rose at cycle 65 and held, but the
cycles after it did not count exactly 10 and the code toggled 157/158 with the late decision on
the upper code, so it printed `locked = 0`.

### The drawn ring

`signoff run signoff/ring_osc.toml` finds no DRC error in Magic's full rules or the kit's
KLayout deck, matches the layout to `spice/ring_osc.spice` in netgen, and meets the ring's own
`band_overlap` row on the extracted ring at every corner; it ends `SIGNOFF PASS`. The three
slices are 14.6 µm apart, each an inverter with its injection pair (the switch on the ph2 to
ph0 inverter, idle copies on the other two), its restorer and its band bank with each
capacitor beside its switch. Every band capacitor whose switch is off has its bottom plate held
to its own ring node by a minimum PMOS on the band bit. Without it the off plates floated and
the ring pumped them through the switch's junction, so the ring sped up for microseconds after
a start (0.12 to 0.27 codes from 30 to 600 ns on the ring bench, and 0.5 to 1.7 codes in the
whole IP). The holds' wiring adds about 6 fF to each node, which cost 7.6 % at the top of the
range. The ring nodes run on three met3 tracks of equal length, and ph1 ends in a 10 µm stub
that matches the runs of ph0 and ph2 to the detector. The detector's load copy on ph1 has its
drain and source at vdd, as the precharged detector's pair does outside its window. The
planted layout fault, a missing via stack between a band switch and its capacitor, fails LVS.

The crossings of the supply and temperature ranges are rows too. On the extracted ring the
bands cover 0.405 to 1.233 GHz with 12.7 % least overlap at ss, 1.71 V and -40 °C, and 0.705 to
1.689 GHz with 14.3 % at ff, 1.71 V and 125 °C. β is judged there as well: 1.32 and 1.32 at ss,
1.71 V and -40 °C, above the 1.2 limit after three recorded attempts (design notes, Fifth cut),
and 0.58 and 0.54 at ff, 1.71 V and 125 °C; the inject bench counts two restoring zeros at the
first and one at the second, where no row judges them. The loop bench at those two points (`make
crossings`, outside CI) was last run on the revision before the previous one, where it locked
at both, with 25.7 ps of deterministic jitter at ss, 1.71 V and -40 °C and 33.7 ps at ff,
1.71 V and 125 °C (design notes, Closed loop at the crossings); it was not run on this
revision.

The inject and zero benches now load the ring as the IP does (its pulse generator, DAC,
detector and output buffer with the spine, and the wires between the blocks) and fire the
reference once before the measured pulse, so the replica's first firing is out of the figure.
The whole IP's locked phase at zero detuning then lies within 5 ps of the inject bench's zero
at every corner, where the whole IP settled 18.9 ps early of it before. The real detector's
clock and input pair kick the ring at every reference edge by a few picoseconds, which leaves
a weak second restoring zero (slope near 0.08) about 380 ps early of the switch's at tt and
ff_cold. The two supply runs in lock left the loop bench for `make supply`, whose one run at tt,
on an earlier revision with the DAC before its redesign and not rerun since, moved -12.97 ps
nine to twelve edges after +20 mV on vddr against the model's -6.82 ps
(design notes, Supply runs out of the loop bench).

The integrated jitter is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in transient. The blocks
bench runs `benches/isf.sp` at tt on the extracted ring at 1.0 GHz: 36 charge kicks of 2 and
4 fC on the three ring nodes in one transient give each node's impulse sensitivity, and
`.noise` at 12 frozen points of the cycle, at the tail and at the reference path gives the
sources. The loop model combines them with the injection's β and the linearised tracking loop
(design notes, Fourth round: integrated jitter estimate). In the clean-clone run of d085b79 it
gives 5.21 ps rms from 10 kHz to 50 MHz against the specification's 8 ps and the stretch 6 ps:
1.37 ps from the ring's own nodes, 5.01 ps from the DAC and the tail current, and 0.47 ps from
the reference clock, assumed flat at -150 dBc/Hz at 100 MHz (5.19 ps without it); the ring
alone reads -94.0 dBc/Hz at 1 MHz. On f6cc63f the DAC and the tail gave 23.1 of 23.2 ps. The
DAC now runs at four times the current, holds three quarters of the ring's tail diode, and
feeds its bias lines through poles near 100 kHz that a start-up timer bypasses for the first
3.5 to 7.5 µs (design notes, Fourth round: a quieter DAC and tail bias).
`doc/phase_noise.png`, `doc/tuning_curves.png` and `doc/lock_transient.png` are drawn by
`make plots`, each naming its run.

Every row not met stands in `signoff/pending`.

### Run time

On this 8-core host (AMD EPYC, 2.0 GHz) the whole `.ci/run` of d085b79 on a clean clone with an
empty HOME took 93.7 minutes of wall time and 500 CPU minutes (user and system time of
`.ci/run` and everything it started), against the 40 minutes and 200 CPU minutes allowed, so
the run time is not met here. `make signoff` runs the ring's configuration on two cores beside
the IP's. It ended `SIGNOFF OPEN` (IP) and `SIGNOFF PASS` (ring). The same decks run alone on
this host take about 2.2 times their CPU time on the 2.2 GHz host where the run of f6cc63f took
29.7 minutes and 169 CPU minutes, and the DAC's redesign costs about 2 % (design notes, A
clean-clone run that outlasted the loop bench's time-out).

| Command bench | Wall time a corner (min) | CPU time a corner (min) | `minutes` |
|---|---|---|---|
| blocks | 5.1 to 25.0 | 0.8 to 6.3 | 20 |
| loop | 72.1 to 87.4 | 94.8 to 118.5 | 48 |
| coldstart | 0.1, tt | 0.0 | 5 |

signoff multiplies each `minutes` by the configuration's `patience`: 2 in this run, 3 since, as
the loop bench at ff_cold came within 9 minutes of its doubled time-out. The bench times are
taken by the bench itself while the whole run shares the eight cores. The blocks and loop
benches share their block decks through the deck cache, and a deck's CPU time counts in the
bench that ran it; in this run the loop bench ran most of them, and the blocks bench mostly
waited for their logs. The loop bench's chain at a corner, from its first block deck to the
end of run L, took 63 to 68 minutes of wall time, and run L alone 32 to 36 CPU minutes; run K
took 8 to 9 CPU minutes, twice at tt and ff_cold. The flow took 8.8 CPU minutes when run alone
on two threads, on an earlier revision and host. The fault runs rerun the pulse bench, the
logic bench and the coldstart bench.

## How the closed loop is judged

`benches/loop.sh loop` runs the whole IP on transistors with the logic co-simulated through
d_cosim (Verilator through ngspice's `vlnggen`) at every corner, N = 10 at 1.0 GHz. The block
decks that the model needs (ring, inject, zero, DAC, code step, start-up) are the blocks bench's
own, run once a corner: whichever of the two benches starts a deck first runs it and the other
takes its log from `build/deck_cache`, under a key that covers the deck, every project file it
includes and the ngspice start-up lines. The loop bench then runs:

| Run | Start | Cycles | What it gives |
|---|---|---|---|
| Phase run | table code for 1.0 GHz | to the first pulse | the IP's free-running period there, so the IP's own balance code (2 to 3 codes below the ring bench's table) |
| L | two codes or more below the IP's balance, 30 ps late, integrator at half a code | 100 reference edges | the lock flag (about 65 cycles after the first pulse), then 20 or more cycles of toggling |
| A | the code below the balance, 30 ps late | 19, reference 50 ps late from edge 15 | the step response against the model, and the IP's locked phase |
| B | the code above run A, at the zero, integrator at half a code | 13, window 3 | with run A, the IP's locked phase at zero detuning |
| P | code 127 at half a code, reference at N times the mean free-running period of codes 127 and 128 | 13, window 3 | the IP's locked phase at that frequency, to place run K |
| K | code 127 one decision short of 128, reference period from run P and run L's toggle | 28, window 16 | the toggle across the DAC's major carry; a run K that misses it runs once more |
| Zero term | the zero bench's deck at N = 10 on the loop's band | 17 to 30 short transients | the detector's zero with its input skewed by the worst mismatch seeds |

Run L, the longest, starts as soon as the ring and inject decks and the phase run are done,
beside the other block decks and the detector seeds. Runs A, B and P and the zero term follow
the block decks, and run K follows run L. Every transistor run stops 0.2 ns before its first
pulse, reads the free-running ring's q0 edges and delays the later reference edges so that the
first pulse finds the ring at the inject bench's zero plus the chosen error. The logic spends seven reference edges in start-up, so six
of them come every 2 ns. The transistor runs take a 6 ps maximum step with the KLU solver; a
10 ps step moved run A's first error by 1.9 ps at tt, so it is not used. Up to four ngspice runs
go at once, one thread and one folder each.

Every error is the pre-injection error, the last output edge before a reference edge against
its slot. The arithmetic on the runs' figures is C++ with its own tests: `loopmeas` reads a
run's waveforms (`meas/loop.cpp`) and `loopcalc` combines the runs' figures (`meas/calc.cpp`).

- `loop.locked` is run L's judgement from the cycle after the lock flag rises to the run's end:
  the flag rises and holds, at least 20 cycles follow it, every one of them counts exactly N
  output cycles, and the code toggles between two neighbouring codes with the late decision on
  the lower one more often than not and on the upper one less often. `make polarity` runs the
  same bench on a copy whose detector inputs are swapped (`tests/faults/detector_inputs_swapped.patch`)
  and must print `locked = 0`; it runs outside CI.
- Run K's reference is placed from measured figures, since the loop toggles where the
  detector's zero meets the settled pre-injection error, not at the ring's balance, and the
  IP's locked phase moves with the frequency. Run L's toggle gives the detector's zero in the
  loop (its toggle's detuning through β, from run A's locked phase at 1.0 GHz), run P the
  locked phase at run K's frequency, and the two codes' free-running periods the step; run K's
  reference period is N times their mean less the detuning at which it will then toggle. That
  placement holds to about a code step, so a run K that does not toggle across 127/128 runs
  once more with its reference moved toward the carry (`loopcalc carry_again`): by the larger
  of its mean code's distance from 127.5 and twice its late share's distance from a half, in
  carry steps, and at least half a step. The first run's figures are printed as
  `run_k_first_*`, and only the second one's enter the jitter.
- `loop.dj_pp_ps` is the larger time-interval error, peak to peak over every output edge of the
  judged window, of run L (after its flag) and run K, plus the detector term. Each run must have
  changed its code at least twice in its window and toggled as above, or the figure is not
  printed.
- The detector term is the detuning that the detector's worst mismatch leaves. The detector
  bench's 30 fixed seeds give the worst deviation of its offset from nominal, late and early. A
  dc source in series with the detector's ph2 pin moves the nominal detector's offset in the
  detector bench linearly (two runs at ±10 mV give the gain), so the source for each worst
  deviation is known. The zero bench's deck, driving the detector from the ring through the
  IP's loads at N = 10 on the loop's band, finds the detector's zero with each source. The
  loop's toggle settles where the settled pre-injection error meets that zero, so each move of
  the zero times β (the inject bench's, on the side it moved) is the toggle's detuning a
  reference cycle. `detector_term_ps` is the larger of the two; `dj_detector_beta_ps` is the
  previous term, β times the worst deviation, printed beside it.
- `loop.step_error_pct` compares run A with the model's settling run: the model, fitted to the
  same corner's block runs, starts at run A's code less the IP's offset from the table with run
  A's first error, locks, and takes the same 50 ps step. It is the largest difference over the
  three cycles after the step, in percent of the step, printed only when run A's window lies
  within 2 ps of its mean.
- `loop.zero_in_ip_ps` is the settled error of runs A and B, each against the inject bench's zero,
  interpolated to zero detuning between their free-running periods, so it is the whole IP's
  locked phase against that zero. Run A's error alone, taken back along the injection's
  transfer, places run K.
- `loop.toggle_offset_codes` is run L's mean code after the flag less the IP's balance, and
  `toggle_offset_signed_codes` keeps its sign.
- `loop.power_mw` is taken over run L's cycles after the flag.

The model's `model_supply_move_ps` is still printed; the transistor runs with and without
+20 mV on vddr run under `make supply`, outside CI.

## Use

```
make test    # the project's own tests, then signoff run on ring_osc.toml and merilo.toml
make layout  # build/layout/ring_osc.gds from layout/ring_osc.py
make layout-png  # redraws doc/ring_osc_layout.png from the GDS
make lock    # block runs, loop model and transistor runs at tt, prints their figures
make polarity  # the loop bench at tt on a copy with the detector's inputs swapped, must print locked = 0
make blocks  # block runs and the loop model at tt
make zero    # detector zero against the injection zero at tt
make crossings  # the loop bench at ss, 1.71 V, -40 C and ff, 1.71 V, 125 C, side by side
make supply  # the two supply runs in lock at tt against the model's supply step
make flow    # the logic through the stock OpenROAD flow, timed at the slow and fast libraries
make plots   # doc/*.png from run folders (PLOT_SPEC, PLOT_BLOCKS, PLOT_LOOP; default the last signoff run)
```

`make` builds the loop measurement (`loopmeas` and `loopcalc`), the logic's co-simulation library
(`build/cosim/merilo_cosim.so`, Verilator through ngspice's `vlnggen`), the loop model and the
logic bench. `make test-meas`, `make test-calc`, `make test-model`, `make test-logic` and
`make reset-test` run the short tests alone.

## Tools

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, g++ and make,
Python 3 with venv (`make layout` installs gdstk 1.0.2 and `make plots` matplotlib 3.11.2 and numpy 2.4.6 from PyPI into `build/venv`), Magic,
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
| `benches/` | ngspice benches; `loop.sh` runs the block runs, the model and the transistor runs, with its functions in `loop_lib.sh` |
| `meas/` | Transistor loop measurement (`loopmeas`) and the loop bench's arithmetic (`loopcalc`) in C++, with their tests |
| `tests/` | Reset test and logic testbench, typical model parameters, planted faults |
| `layout/` | The ring's layout script (gdstk), its make rules and the script that draws its picture |
| `flow/` | The logic's OpenROAD flow: design configuration, SDC, post-CTS repair and the slack script |
| `signoff/` | Sign-off configurations (`merilo.toml`, `ring_osc.toml`), locked limits and the pending list |
| `doc/` | Design review table, design notes, the ring's layout picture (`ring_osc_layout.png`, generated by `layout/plot_layout.py`), the phase noise, tuning and lock pictures and their scripts (`plot/`), and a candidate detector not in the product (`candidates/`) |
