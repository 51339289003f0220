#!/usr/bin/env bash
# Block benches and the loop model at one corner (blocks), then the transistor
# cycles with the co-simulated logic, N = 10 at 1.0 GHz, against the model (loop).
# The start-up deck alone with the model's cold start on the typical corner's
# committed parameters (coldstart).
set -euo pipefail

mode=${1:-}
# make supply runs the loop bench with LOOP_PART=supply, which keeps only what
# the two supply runs at run A's code need.
[ "$mode" = loop ] && [ "${LOOP_PART:-}" = supply ] && mode=supply
case $mode in
  blocks | loop | supply | coldstart) ;;
  *) echo "usage: benches/loop.sh blocks|loop|supply|coldstart" >&2; exit 2 ;;
esac

root=$PWD
run=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
temperature=${SIGNOFF_TEMP:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
cosim=$root/build/cosim/merilo_cosim.so
loopmeas=$root/build/bin/loopmeas
loopcalc=$root/build/bin/loopcalc
model=$root/build/bin/merilo_model
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

for file in "$cosim" "$loopmeas" "$loopcalc" "$model" "$cells" "$header" "$netlist"; do
  [ -f "$file" ] || { echo "loop: missing $file" >&2; exit 1; }
done

n=10
target_ghz=1.0
step_ps=50
reset_ns=5
ref_delay_ns=3.02   # first reference edge, sets the starting phase error
fast_edges=6        # reference edges at 2 ns through the logic's start-up
start_error_ps=30   # the first pulse finds the ring this late
settled_ps=2        # run A's pre-injection error before the step
supply_step_v=0.02
detector_seeds=30
skew_probe_v=0.01   # detector skew runs that give its offset per volt
max_step=6p         # transistor runs
workers=${LOOP_WORKERS:-4}  # ngspice runs at once, one thread and one deck each

cd "$run"
# Same start-up settings as signoff's own decks: the kit's models need them. The
# model reads no drift, so the ring deck skips its 600 ns settling run here.
printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set ngbehavior=hsa' 'set ring_no_drift' > .spiceinit
awk '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/' "$cells" > stdcells.spice
grep -q '^\.ends' stdcells.spice || { echo "loop: buf_2 not found in the kit" >&2; exit 1; }
rm -f ./*.cpu ./*.done ./*.cached

TIMEFORMAT=%U
bench_start=$(date +%s)

. "$root/benches/loop_lib.sh"

# START-UP ALONE
# The start-up deck at this corner, then the cold start of the model fitted to
# the typical block runs in tests/cases with this run's start-up in place of
# theirs, so a start-up that outlasts the logic's wait shows without the other
# block decks.
# The start-up deck buffers the DAC's lines through the kit's buf_2, as the IP does.
{ echo ".include $header"; echo ".include $run/stdcells.spice"; } > header_startup.spice
if [ "$mode" = coldstart ]; then
  typical=$root/tests/cases/merilo_tt.params
  [ -f "$typical" ] || { echo "loop: missing $typical" >&2; exit 1; }
  run_deck startup benches/startup.sp header_startup.spice
  startup=$(figure startup startup_us)
  echo "startup_us = $startup"
  { grep -v '^startup\.' "$typical"; echo "startup.startup_us = $startup"; } > model.params
  if ! "$model" model.params > model.log 2> model_error.log; then
    echo "loop: the loop model failed at $corner" >&2
    cat model_error.log >&2
    exit 1
  fi
  sed 's/^/loop: /' model_error.log >&2
  for name in lock_time_us cold_start_missed; do
    if value=$(figure model "$name"); then echo "$name = $value"; fi
  done
  bench_time
  exit 0
fi

# RING, INJECTION, DETECTOR ZERO, DAC AND CODE STEP
spawn ring run_deck ring benches/ring.sp
spawn inject run_deck inject benches/inject.sp
spawn zero run_deck zero benches/zero.sp
spawn dac_step run_deck dac_step benches/dac_step.sp

# PRESETS
# The ring table stands in for the band and DAC search, which the cold start
# runs in the model. The whole IP runs off the table at the same code, so a
# free run at the table's code places the IP's own balance. Run L needs only
# these, so it starts here, beside the other block decks.
if [ "$mode" != blocks ]; then
  await ring inject
  calc preset preset ring=ring.log target_ghz="$target_ghz"
  band=$(figure preset preset_band)
  table_code=$(figure preset table_code)
  beta_late=$(figure inject beta_late)
  beta_early=$(figure inject beta_early)
  zero_phase_ps=$(figure inject zero_phase_ps)

  phase_run preset_phase "$table_code"
  calc balance balance ring=ring.log band="$band" code="$table_code" period_ps="$(figure preset_phase period_ps)" \
    target_ghz="$target_ghz"
  balance=$(figure balance ip_balance_code)
  lsb_ps=$(figure balance lsb_ps)
  low_code=${balance%.*}
  part_time presets
fi

# RUN L
# The closed loop from the presets: two codes or more below the IP's balance,
# 30 ps late and at half a code, through the lock flag, which rises about 65
# cycles after the first pulse, and 25 or more cycles of toggling.
long_cycles=100
long_job() {
  transistor_run run_l "$long_code" "$long_cycles" 0 "$start_error_ps"
  measure_extra=cycles=1 measure run_l lock 0
}
if [ "$mode" = loop ]; then
  long_code=$((low_code - 2))
  spawn run_l long_job
fi

spawn dac run_deck dac benches/dac.sp
spawn startup run_deck startup benches/startup.sp header_startup.spice

# DETECTOR MISMATCH AND SKEW
# The nominal offset at this corner, fixed seeds with the kit's mismatch on,
# and the nominal detector with a dc source in series with one input gate. The
# seeds serve only the loop's jitter figure, so the blocks bench leaves them out
# and its model takes the nominal detector.
if [ "$mode" = loop ]; then
  grep -q '^\.param MC_MM_SWITCH=0' "$header" && grep -q '^\.option seed=' "$header" \
    || { echo "loop: the corner header has no mismatch switch or seed" >&2; exit 1; }
  spawn detector_nominal run_deck detector_nominal benches/detector.sp
  spawn detector_skew_plus skewed detector_skew_plus "$skew_probe_v"
  spawn detector_skew_minus skewed detector_skew_minus "-$skew_probe_v"
  for ((seed = 1; seed <= detector_seeds; seed++)); do
    sed -e 's/^\.param MC_MM_SWITCH=0/.param MC_MM_SWITCH=1/' -e "s/^\.option seed=[0-9]*/.option seed=$seed/" \
      "$header" > "header_seed$seed.spice"
    spawn "detector_seed$seed" run_deck "detector_seed$seed" benches/detector.sp "header_seed$seed.spice"
  done
fi
await_others run_l

for checked in 7 6 5 4 3 2 1 0; do
  for point in "low 0" "mid 128" "high 255"; do
    set -- $point
    awk -v name="f_$1_ghz_band$checked" '$1 == name && $2 == "=" && $3 > 0 {found = 1} END {exit !found}' ring.log \
      || { echo "loop: the ring does not oscillate at band $checked, code $2, corner $corner" >&2; exit 1; }
  done
done

worst=0
if [ "$mode" = loop ]; then
  seeds=detector_seed1.log
  for ((seed = 2; seed <= detector_seeds; seed++)); do seeds="$seeds,detector_seed$seed.log"; done
  calc worst worst nominal=detector_nominal.log seeds="$seeds"
  worst=$(figure worst detector_worst_deviation_ps)
fi

# The rows on injection, the detector zero and the code-step kick read these, so
# the standalone inject, zero and dac_step decks need not run a second time.
# A figure that a run did not print is named on stderr and left out, so its row
# fails as missing while the model still runs.
for name in beta_late beta_early stable_zeros zero_phase_ps; do
  if value=$(figure inject "$name"); then echo "inject_$name = $value"; fi
done
for name in offset_ps polarity_ok; do
  if value=$(figure zero "$name"); then echo "zero_$name = $value"; fi
done
if value=$(figure dac_step kick_ps); then echo "dac_step_kick_ps = $value"; fi
if value=$(figure startup startup_us); then echo "startup_us = $value"; fi

# IMPULSE SENSITIVITY AND DEVICE NOISE
# The integrated jitter row is judged at tt alone, so the isf deck runs there
# only, at the band and code that the inject run found for 1.0 GHz.
noise_benches=""
if [ "$mode" = blocks ] && [ "$corner" = tt ]; then
  grep -q '^\.param band_bits=[0-9]* code=[0-9]*$' "$root/benches/isf.sp" \
    || { echo "loop: the isf deck has no band_bits and code line" >&2; exit 1; }
  sed "s/^\.param band_bits=[0-9]* code=[0-9]*$/.param band_bits=$((7 - $(figure inject band))) code=$(figure inject code)/" \
    "$root/benches/isf.sp" > isf.deck
  run_deck isf "$run/isf.deck"
  noise_benches=isf
fi
part_time blocks

# MODEL PARAMETERS
# Every name the model reads, taken from the runs above at this corner.
{
  echo "corner.vdd = $vdd"
  echo "corner.temp_c = $temperature"
  for bench in ring inject zero dac dac_step startup $noise_benches; do
    awk -v bench="$bench" '$2 == "=" && NF == 3 && $1 ~ /^[a-z][a-z0-9_]*$/ && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {
      value[$1] = $3; if (!($1 in seen)) { seen[$1] = 1; names[++count] = $1 } }
      END { for (k = 1; k <= count; ++k) print bench "." names[k] " = " value[names[k]] }' "$bench.log"
  done
  echo "detector.mismatch_ps = $worst"
} > model.params

# MODEL
# A model run that finds no settled lock leaves its figures out, says why on stderr
# and still exits 0. Such a figure is named here and not printed, so its row fails
# as missing.
if ! "$model" model.params > model.log 2> model_error.log; then
  echo "loop: the loop model failed at $corner" >&2
  cat model_error.log >&2
  exit 1
fi
for name in lock_time_us cold_start_missed supply_jitter_pp_ps dj_pp_ps supply_step_move_ps; do
  if ! value=$(awk -v name="$name" '$1 == name && $2 == "=" {value = $3; found = 1} END {if (!found) exit 1; print value}' model.log); then
    echo "loop: the model printed no $name at $corner" >&2
    continue
  fi
  echo "model_$name = $value"
  if [ "$mode" = blocks ] && { [ "$name" = lock_time_us ] || [ "$name" = supply_jitter_pp_ps ]; }; then
    echo "$name = $value"
  fi
done
if [ -s model_error.log ]; then
  sed 's/^/loop: /' model_error.log >&2
fi

# INTEGRATED JITTER
# An estimate from simulated sensitivities and device noise: ngspice has no
# periodic noise analysis and its devices are silent in transient. A failed
# estimate prints no figure, so its row fails as missing.
if [ -n "$noise_benches" ]; then
  echo "noise: integrated jitter below is an estimate from simulated sensitivities and device noise"
  if "$model" --noise model.params > noise.log 2> noise_error.log; then
    cat noise.log
  else
    echo "loop: the jitter estimate failed at $corner" >&2
    cat noise_error.log >&2
  fi
fi
part_time model
if [ "$mode" = blocks ]; then
  bench_time
  exit 0
fi
# SUPPLY RUNS
# Two runs at the code below the IP's balance with the integrator at half a
# code, started at the zero, one of them with +20 mV on vddr 2 ns after edge
# 12. Only make supply runs them, and the bench ends after them.
supply_cycles=26
supply_edge=12

supply_job() {  # name [supply_step_edge]
  transistor_run "$1" "$low_code" "$supply_cycles" 0 0 "${2:-}"
  measure "$1" 4 0 "" "$supply_edge"
}

if [ "$mode" = supply ]; then
  spawn run_supply supply_job run_supply "$supply_edge"
  spawn run_quiet supply_job run_quiet
  join
  # Tracking may step the code within the two runs, so the move is the mean
  # pre-injection error over edges 21 to 24 of the stepped run less the same
  # edges of the other, and the model reads its own the same way.
  report run_supply
  report run_quiet
  echo "supply_move_ps = $(awk -v step="$(figure run_supply_meas supply_move_ps)" -v quiet="$(figure run_quiet_meas supply_move_ps)" \
    'BEGIN{printf "%.2f", step - quiet}')"
  echo "model_supply_move_ps = $(figure model supply_step_early_ps)"
  echo "model_supply_settled_ps = $(figure model supply_step_move_ps)"
  part_time supply
  bench_time
  exit 0
fi

# RUNS
# Run A starts 30 ps late at the code below the balance, which holds through
# its 19 cycles, and the reference steps 50 ps late at edge 15 for the model's
# comparison; edges 11 to 13 are its settled window. Run B starts at the zero a
# code above it, for the IP's locked phase at zero detuning. Run K toggles across the
# 127/128 carry, starting on 127 one decision short of 128. The loop toggles
# where the detector's zero meets the settled error, not at the ring's balance,
# and the IP's locked phase moves with frequency, so run P, a probe at 127 with
# the reference at N times the two codes' mean period, gives the locked phase
# there, and run L's toggle gives the detector's zero in the loop; together
# they set run K's reference period. That placement holds to about a code step,
# so a run K that misses the carry runs once more a step or two over.
run_a_cycles=19
run_a_step=15
carry_cycles=28
carry_window=16
carry_code=127

a_job() {
  transistor_run run_a "$low_code" "$run_a_cycles" "$run_a_step" "$start_error_ps"
  measure run_a 3 "$run_a_step"
}

b_job() {
  transistor_run run_b $((low_code + 1)) 13 0 0
  measure run_b 3 0
}

probe_job() {
  phase_run carry_phase $((carry_code + 1))
  transistor_run run_p "$carry_code" 13 0 0 "" 8 "$n*(period_ps + $(figure carry_phase period_ps))/2"
  measure run_p 3 0
}

carry_job() {  # reference period in ps
  transistor_run run_k "$carry_code" "$carry_cycles" 0 0 "" 15 "$1"
  measure run_k "$carry_window" 0
}

# DETECTOR TERM
# The zero bench's own deck at the loop's N finds the detector's zero with no
# skew and with the skews that the detector bench reads as the worst seeds'
# deviations, late and early.
calc skew skew plus=detector_skew_plus.log minus=detector_skew_minus.log nominal=detector_nominal.log \
  volts="$skew_probe_v" late_ps="$(figure worst detector_late_deviation_ps)" early_ps="$(figure worst detector_early_deviation_ps)"
term_job() {
  local line
  for line in '^let term_n = 0$' '^let term_band = -1$' '^let term_late_v = 0$' '^let term_early_v = 0$'; do
    grep -q "$line" "$root/benches/zero.sp" || { echo "loop: the zero deck has no line $line" >&2; exit 1; }
  done
  sed -e "s/^let term_n = 0$/let term_n = $n/" -e "s/^let term_band = -1$/let term_band = $band/" \
    -e "s/^let term_late_v = 0$/let term_late_v = $(figure skew skew_late_v)/" \
    -e "s/^let term_early_v = 0$/let term_early_v = $(figure skew skew_early_v)/" "$root/benches/zero.sp" > zero_term.deck
  run_deck zero_term "$run/zero_term.deck"
}

spawn run_a a_job
spawn run_b b_job
spawn zero_term term_job
spawn run_p probe_job
join

# LOCK
# Locked when the flag rises and holds, every cycle after it counts exactly N
# and the code toggles between two neighbouring codes, late on the lower one.
report run_l
echo "long_start_code = $long_code"
echo "locked = $(figure run_l_meas locked)"
echo "lock_cycle = $(figure run_l_meas lock_cycle)"
echo "power_mw = $(figure run_l_meas power_mw)"
calc toggle toggle balance="$balance" code_mean="$(figure run_l_meas code_mean)"

# ZERO IN THE IP
# The settled errors of run A and of run B, a code above it and started at
# the zero, interpolated to zero detuning between their free-running periods.
# Run K's placement takes run A's alone back along the injection's transfer,
# which needs no second code.
report run_a
report run_b
calc zero_pair zero_pair low=run_a.log low_meas=run_a_meas.log low_asked_ps="$start_error_ps" \
  high=run_b.log high_meas=run_b_meas.log high_asked_ps=0 n="$n"
"$loopcalc" zero_ip run=run_a_meas.log asked_ps="$start_error_ps" balance="$balance" lsb_ps="$lsb_ps" \
  beta_late="$beta_late" beta_early="$beta_early" > zero_ip.log || { echo "loop: loopcalc zero_ip failed at $corner" >&2; exit 1; }

# Without a lock run K has no toggle to place, so it and the jitter are left out.
carry=0
report run_p
if [ "$(figure run_p_meas code_changes)" != 0 ] || [ "$(figure run_p_meas code_changes_before)" != 0 ]; then
  echo "loop: run P changed its code at $corner, so run K and the jitter figure are left out" >&2
elif [ "$(figure run_l_meas locked)" = 1 ]; then
  calc carry carry low=run_p.log high=carry_phase.log probe=run_p_meas.log asked_ps=0 n="$n" \
    toggle_codes="$(figure toggle toggle_offset_signed_codes)" lsb_ps="$lsb_ps" \
    zero_in_ip_ps="$(figure zero_ip zero_in_ip_ps)" beta_late="$beta_late" beta_early="$beta_early"
  spawn run_k carry_job "$(figure carry carry_reference_ps)"
  join
  calc carry_again carry_again run=run_k_meas.log placement=carry.log code="$carry_code"
  if [ "$(figure carry_again carry_again)" = 1 ]; then
    for file in run_k.sp run_k.log run_k.cpu run_k_meas.log; do mv "$file" "${file/run_k/run_k_first}"; done
    report run_k_first
    spawn run_k carry_job "$(figure carry_again carry_again_reference_ps)"
    join
  fi
  carry=1
else
  echo "loop: run L did not lock at $corner, so run K and the jitter figure are left out" >&2
fi
part_time transistors

# SETTLING RUN
# The model, fitted to this corner's block runs, takes the loop from run A's
# code less the IP's offset from the table and its starting error to lock, then
# through the same reference step.
model_code=$(printf '%.0f' "$(figure balance ip_offset_codes)")
model_code=$((low_code - model_code))
if ! "$model" --warm "$band" "$model_code" "$(figure run_a_meas initial_error_ps)" model.params > settle.log 2> settle_error.log; then
  echo "loop: the model's settling run failed at $corner" >&2
  cat settle_error.log >&2
  exit 1
fi
sed 's/^/settle_run_/' settle.log | grep -v '_step_response_'
calc step step run=run_a_meas.log model=settle.log step_ps="$step_ps" settled_ps="$settled_ps"

# SUPPLY STEP IN THE MODEL
# The transistor runs that it is checked against run in make supply.
echo "model_supply_move_ps = $(figure model supply_step_early_ps)"
echo "model_supply_settled_ps = $(figure model supply_step_move_ps)"

# DETERMINISTIC JITTER
# The worse toggle of runs L and K, plus the detuning that the detector's
# worst offset leaves, from the zero's moves in the term runs. The detector
# bench's offset times beta, the figure this term replaces, is printed beside it.
for side in "" _late _early; do
  echo "offset_ps = $(figure zero_term "term_offset_ps$side")" > "zero_term$side.values.log"
done
calc term term zero=zero_term.values.log late=zero_term_late.values.log early=zero_term_early.values.log \
  beta_late="$beta_late" beta_early="$beta_early"
echo "dj_detector_beta_ps = $(awk -v late="$beta_late" -v early="$beta_early" -v worst="$worst" \
  'BEGIN{printf "%.2f", (late > early ? late : early) * worst}')"
if [ "$carry" = 1 ]; then
  report run_k
  calc jitter jitter long=run_l_meas.log carry=run_k_meas.log term_ps="$(figure term detector_term_ps)"
fi
part_time finish
bench_time
