#!/usr/bin/env bash
# Block benches and the loop model at one corner (blocks), then the transistor
# cycles with the co-simulated logic, N = 10 at 1.0 GHz, against the model (loop).
set -euo pipefail

mode=${1:-}
# make supply runs the loop bench with LOOP_PART=supply, which keeps only what
# the two supply runs at run A's code need.
[ "$mode" = loop ] && [ "${LOOP_PART:-}" = supply ] && mode=supply
case $mode in
  blocks | loop | supply) ;;
  *) echo "usage: benches/loop.sh blocks|loop|supply" >&2; exit 2 ;;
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
rm -f ./*.cpu ./*.done

TIMEFORMAT=%U
bench_start=$(date +%s)

simulate() {  # name what -> runs name.sp into name.log, CPU seconds in name.cpu
  local cpu
  if ! cpu=$( { time ngspice -b "$1.sp" > "$1.log" 2>&1; } 2>&1 ); then
    echo "loop: $2 failed at $corner (run $1)" >&2
    tail -20 "$1.log" >&2
    exit 1
  fi
  if grep -q '^Error' "$1.log"; then
    echo "loop: $2 reported an error at $corner (run $1)" >&2
    grep '^Error' "$1.log" >&2
    exit 1
  fi
  echo "$cpu" > "$1.cpu"
}

# PARALLEL WORKERS
# Each job runs in a subshell and leaves name.done with its exit status; join
# fails the bench if any job of the batch failed or left no status.
batch=()
spawn() {  # name command... -> runs the command in the background
  local name=$1
  shift
  while [ "$(jobs -rp | wc -l)" -ge "$workers" ]; do wait -n || true; done
  rm -f "$name.done"
  ( set +e; ( set -e; "$@" ); echo $? > "$name.done" ) &
  batch+=("$name")
}

join() {
  local name failed=0
  wait
  for name in "${batch[@]}"; do
    if [ "$(cat "$name.done" 2>/dev/null)" != 0 ]; then
      echo "loop: job $name failed at $corner" >&2
      failed=1
    fi
  done
  batch=()
  [ "$failed" = 0 ] || exit 1
}

cpu_min() {  # CPU minutes of every ngspice run so far
  cat ./*.cpu 2>/dev/null | awk '{sum += $1} END {printf "%.2f", sum / 60}'
}

part_start=$bench_start
part_time() {  # name of the part just finished
  local now
  now=$(date +%s)
  echo "$1_wall_min = $(awk "BEGIN{printf \"%.2f\", ($now - $part_start) / 60}")"
  part_start=$now
}

bench_time() {
  echo "bench_cpu_min = $(cpu_min)"
  echo "bench_wall_min = $(awk "BEGIN{printf \"%.2f\", ($(date +%s) - $bench_start) / 60}")"
}

# BLOCK DECKS
# A bench deck runs here as signoff runs it: its title line, the corner's header
# and the cells, then the rest of the deck.
run_deck() {  # name deck [header]
  # The netlist holds every cell, so a deck's own fixture copies of them are
  # dropped, as signoff drops them for its listed cells. merilo.spice stays,
  # since the inject and zero decks take their wires from it.
  local name=$1 deck=$2 head=${3:-$header} source=$root/$2
  case $deck in /*) source=$deck ;; esac
  { head -n 1 "$source"; echo ".include $head"; echo ".include $netlist"; echo ".include $run/stdcells.spice"
    tail -n +2 "$source" | grep -v -E '^\.include \$ROOT/spice/(pulse_gen|ring_osc|tune_dac|divider|phase_detector|output_buffer)\.spice' \
      | sed "s|\\\$ROOT|$root|g"; } > "$name.sp"
  cached "$name" "$deck"
}

# DECK CACHE
# The blocks and loop benches run the same block decks at a corner, side by
# side. Whichever starts a deck first runs it, and the other takes its log.
# The key covers the deck, every project file it includes and the start-up
# settings, so a patched cell or another corner never matches.
cache=$root/build/deck_cache
deck_text() {  # file -> its text and that of the files it includes, the kit's left out
  local include
  sed "s|$run|RUN|g" "$1"
  for include in $(awk 'tolower($1) == ".include" {print $2}' "$1"); do
    case $include in
      "$PDK_ROOT"/*) ;;
      *) [ -f "$include" ] || { echo "loop: $1 includes a missing $include" >&2; exit 1; }
         deck_text "$include" ;;
    esac
  done
}

cached() {  # name what -> name.log from the cache or from a run
  local key
  mkdir -p "$cache"
  key=$( { deck_text "$1.sp"; cat .spiceinit; } | sha256sum | cut -c1-32)
  {
    flock 9
    if [ -f "$cache/$key.log" ]; then
      cp "$cache/$key.log" "$1.log"
      echo 0 > "$1.cpu"
      echo "$1" > "$1.cached"
    else
      simulate "$1" "$2"
      cp "$1.log" "$cache/$key.tmp" && mv "$cache/$key.tmp" "$cache/$key.log"
    fi
  } 9> "$cache/$key.lock"
}

figure() {  # run name -> the last value printed as "name = value"
  awk -v name="$2" '$1 == name && $2 == "=" && NF == 3 {value = $3; found = 1} END {if (!found) exit 1; print value}' "$1.log" \
    || { echo "loop: run $1 printed no $2 at $corner" >&2; exit 1; }
}

calc() {  # log subcommand key=value... -> log.log from loopcalc, shown on stdout
  local log=$1
  shift
  "$loopcalc" "$@" > "$log.log" || { echo "loop: loopcalc $1 failed at $corner" >&2; exit 1; }
  cat "$log.log"
}

# RING, INJECTION, DETECTOR ZERO, DAC AND CODE STEP
spawn ring run_deck ring benches/ring.sp
spawn inject run_deck inject benches/inject.sp
spawn zero run_deck zero benches/zero.sp
spawn dac_step run_deck dac_step benches/dac_step.sp
spawn dac run_deck dac benches/dac.sp

# The start-up deck buffers the DAC's lines through the kit's buf_2, as the IP does.
{ echo ".include $header"; echo ".include $run/stdcells.spice"; } > header_startup.spice
spawn startup run_deck startup benches/startup.sp header_startup.spice

# DETECTOR MISMATCH AND SKEW
# The nominal offset at this corner, fixed seeds with the kit's mismatch on,
# and the nominal detector with a dc source in series with one input gate. The
# seeds serve only the loop's jitter figure, so the blocks bench leaves them out
# and its model takes the nominal detector.
skewed() {  # name volts -> the detector deck with its input skewed
  grep -q '^\.param skew_v=0$' "$root/benches/detector.sp" || { echo "loop: the detector deck has no skew_v" >&2; exit 1; }
  sed "s/^\.param skew_v=0$/.param skew_v=$2/" "$root/benches/detector.sp" > "$1.deck"
  run_deck "$1" "$run/$1.deck"
}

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
join

for band in 7 6 5 4 3 2 1 0; do
  for point in "low 0" "mid 128" "high 255"; do
    set -- $point
    awk -v name="f_$1_ghz_band$band" '$1 == name && $2 == "=" && $3 > 0 {found = 1} END {exit !found}' ring.log \
      || { echo "loop: the ring does not oscillate at band $band, code $2, corner $corner" >&2; exit 1; }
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
part_time blocks

# MODEL PARAMETERS
# Every name the model reads, taken from the runs above at this corner.
{
  echo "corner.vdd = $vdd"
  echo "corner.temp_c = $temperature"
  for bench in ring inject zero dac dac_step startup; do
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
part_time model
if [ "$mode" = blocks ]; then
  bench_time
  exit 0
fi
# PRESETS
# The ring table stands in for the band and DAC search, which the cold start
# runs in the model. The whole IP runs off the table at the same code, so a
# free run at the table's code places the IP's own balance.
calc preset preset ring=ring.log target_ghz="$target_ghz"
band=$(figure preset preset_band)
table_code=$(figure preset table_code)
beta_late=$(figure inject beta_late)
beta_early=$(figure inject beta_early)
zero_phase_ps=$(figure inject zero_phase_ps)

# TRANSISTOR CYCLES
# The whole IP on transistors with the co-simulated logic, warm-started at the
# preset codes with the ring's free-running phase as the starting error.
bit() { [ $(( ($1 >> $2) & 1 )) -eq 1 ] && echo d_hi || echo d_lo; }
register_bits() {  # code [fraction] -> n, warm, band preset, DAC preset and fraction, override enable, override, MSB first
  local k
  for k in 2 1 0; do bit $((n - 8)) $k; done
  echo d_hi
  for k in 2 1 0; do bit "$band" $k; done
  for k in 7 6 5 4 3 2 1 0; do bit "$1" $k; done
  for k in 3 2 1 0; do bit "${2:-8}" $k; done
  echo d_lo d_lo d_lo d_lo
}

# Reference edges of 100 ps through 100 ohm, late by step_ps from step_cycle on.
# The logic spends its first seven reference edges after reset in start-up, so
# six of them come every 2 ns to keep idle cycles out of the transient; every
# edge from the seventh on is 10 ns apart. At 1 ns apart the first pulse finds
# the ring's period still settling, which moves ref_to_out_ps by 3 ps at ss_hot.
reference_edge() {  # k -> time of rising edge k in ns, before any delay
  awk -v k="$1" -v delay="$ref_delay_ns" -v fast="$fast_edges" 'BEGIN {
    if (k == 0) t = delay
    else if (k <= fast) t = delay + 2 + 2 * k
    else t = delay + 2 + 2 * fast + 10 * (k - fast)
    printf "%.4f", t
  }'
}

reference_pwl() {  # cycles step_cycle
  local k t high
  printf "0 0"
  for ((k = 0; k < $1; k++)); do
    t=$(reference_edge "$k")
    [ "$2" -gt 0 ] && [ "$k" -ge "$2" ] && t=$(awk "BEGIN{printf \"%.4f\", $t + $step_ps / 1000}")
    high=$([ "$k" -le "$fast_edges" ] && echo 1 || echo 5)
    printf " %sn 0 %sn %s %sn %s %sn 0" "$t" "$(awk "BEGIN{print $t + 0.1}")" "$vdd" \
      "$(awk "BEGIN{print $t + $high}")" "$vdd" "$(awk "BEGIN{print $t + $high + 0.1}")"
  done
}

supply_pwl() {  # step_ns -> vddr stepped by supply_step_v at step_ns
  echo "0 $vdd ${1}n $vdd $(awk "BEGIN{print $1 + 0.1}")n $(awk "BEGIN{print $vdd + $supply_step_v}")"
}

loop_deck() {  # name code cycles step_cycle [supply_step_ns] [fraction], then the control lines on stdin
  local name=$1 code=$2 cycles=$3 step_cycle=$4 fraction=${6:-8} ring_supply="$vdd"
  [ -z "${5:-}" ] || ring_supply="pwl($(supply_pwl "$5"))"
  cat > "$name.sp" <<DECK
merilo closed loop
.include $header
.include $netlist
.include $run/stdcells.spice
.include $root/spice/merilo.spice

* SUPPLIES AND REFERENCE
vvdd vdd 0 $vdd
vvddr vddr 0 $ring_supply
vref ref_src 0 pwl($(reference_pwl "$cycles" "$step_cycle"))
rref ref_src ref_in 100
vrst rst_n 0 pwl(0 0 ${reset_ns}n 0 $(awk "BEGIN{print $reset_ns + 0.05}")n $vdd)
vhi hi 0 $vdd
vlo lo 0 0

* IP AND SPINE
xdut ref_in clk_out refclk divclk late
+ inj_en_in b0_in b1_in b2_in d0_in d1_in d2_in d3_in
+ s1_in s2_in s3_in s4_in s5_in s6_in s7_in s8_in s9_in s10_in s11_in s12_in s13_in s14_in s15_in
+ n0_in n1_in n2_in
+ vdd vddr 0 merilo
cspine clk_out 0 0.5p

* LOGIC
aadc [rst_n refclk divclk late hi lo] [d_rst_n d_refclk d_divclk d_late d_hi d_lo] adc
.model adc adc_bridge in_low=$(awk "BEGIN{print $vdd / 2}") in_high=$(awk "BEGIN{print $vdd / 2}") rise_delay=2p fall_delay=2p
alogic [d_rst_n d_refclk d_divclk d_late $(register_bits "$code" "$fraction" | tr '\n' ' ')]
+ [d_seg15 d_seg14 d_seg13 d_seg12 d_seg11 d_seg10 d_seg9 d_seg8 d_seg7 d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1
+  d_inj_en d_b2 d_b1 d_b0 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_n2 d_n1 d_n0 d_locked d_lol d_lor d_fail d_band2 d_band1 d_band0
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic
.model logic d_cosim simulation="$cosim" delay=5p
adac [d_seg15 d_seg14 d_seg13 d_seg12 d_seg11 d_seg10 d_seg9 d_seg8 d_seg7 d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1
+     d_inj_en d_b2 d_b1 d_b0 d_dac3 d_dac2 d_dac1 d_dac0
+     d_n2 d_n1 d_n0 d_locked]
+    [s15_in s14_in s13_in s12_in s11_in s10_in s9_in s8_in s7_in s6_in s5_in s4_in s3_in s2_in s1_in
+     inj_en_in b2_in b1_in b0_in d3_in d2_in d1_in d0_in
+     n2_in n1_in n0_in locked] dac
.model dac dac_bridge out_low=0 out_high=$vdd out_undef=$(awk "BEGIN{print $vdd / 2}") input_load=1e-15 t_rise=50p t_fall=50p

.control
set num_threads=1
set filetype=binary
option method=trap
option klu
$(cat)
.endc
.end
DECK
}

# FREE-RUNNING PHASE
# The ring free-runs from its operating point until the first pulse at edge
# fast_edges + 2. Four q0 rises from 5 ns before that edge fit before it for a
# ring down to 0.95 GHz, and give the ring's period and phase there.
phase_lines() {  # -> control lines that print the free run's period_ps and rise_ns
  local from_ns
  from_ns=$(awk "BEGIN{print $(reference_edge $((fast_edges + 2))) - 5}")
  cat <<LINES
meas tran q0_rise when v(xdut.q0)=$(awk "BEGIN{print $vdd / 2}") rise=1 td=${from_ns}n
meas tran q0_next when v(xdut.q0)=$(awk "BEGIN{print $vdd / 2}") rise=4 td=${from_ns}n
let period_ps = (q0_next - q0_rise)*1e12/3
let rise_ns = q0_rise*1e9
echo "period_ps = \$&period_ps"
echo "rise_ns = \$&rise_ns"
LINES
}

phase_stop_ns() { awk "BEGIN{print $(reference_edge $((fast_edges + 2))) - 0.2}"; }

period_ok() {  # name code -> fails the bench unless the run printed a ring period
  awk -v period="$(figure "$1" period_ps)" 'BEGIN{exit !(period > 500 && period < 2000)}' \
    || { echo "loop: run $1 gave no ring period at band $band, code $2, $corner" >&2; exit 1; }
}

phase_run() {  # name code -> name.log with the ring's free-running period_ps and rise_ns
  loop_deck "$1" "$2" $((fast_edges + 2)) 0 <<CONTROL
save v(xdut.q0)
tran $max_step $(phase_stop_ns)n 0 $max_step
$(phase_lines)
CONTROL
  simulate "$1" "the phase run"
  period_ok "$1" "$2"
}

# The DAC's inputs give the code of every cycle.
code_saves="v(d0_in) v(d1_in) v(d2_in) v(d3_in)"
code_bits="code_bit=1:v(d0_in) code_bit=2:v(d1_in) code_bit=4:v(d2_in) code_bit=8:v(d3_in)"
for ((k = 1; k <= 15; k++)); do
  code_saves="$code_saves v(s${k}_in)"
  code_bits="$code_bits code_bit=16:v(s${k}_in)"
done
run_saves="v(xdut.q0) v(ref_src) v(clk_out) v(locked) v(inj_en_in) v(late) i(vvdd) i(vvddr) $code_saves"

# Every run starts with a chosen phase error. It stops just before the first
# pulse, reads the ring's free-running phase, and delays the later reference
# edges, and the supply step with them, to put the first pulse at the
# injection's zero plus the error. A run given a reference period stretches
# every edge after the stop to it first. The last reference edge only closes
# the last judged cycle, and the lock flag moves only on rising edges, so a run
# ends 1 ns after that edge plus the longest delay, one ring period, and the
# longest stretch.
max_stretch=1.1
transistor_run() {  # name code cycles step_cycle error_ps [supply_step_edge] [fraction] [reference period in ps, a control expression]
  local name=$1 code=$2 cycles=$3 step_cycle=$4 error=$5 supply_edge=${6:-} fraction=${7:-8} period=${8:-1e4}
  local stop_ns supply_ns="" delay_supply="" first_ns most=1
  [ -z "${8:-}" ] || most=$max_stretch
  first_ns=$(reference_edge $((fast_edges + 2)))
  stop_ns=$(awk "BEGIN{print $(phase_stop_ns) + ($(reference_edge $((cycles - 1))) + 3 - $(phase_stop_ns))*$most}")
  if [ -n "$supply_edge" ]; then
    supply_ns=$(awk "BEGIN{print $(reference_edge "$supply_edge") + 2}")
    delay_supply="compose supply values $(supply_pwl "$supply_ns")
let supply_times = (vector(length(supply)) - 2*floor(vector(length(supply))/2)) eq 0
let supply_delayed = supply + delay*supply_times*(supply gt 0)
alter @vvddr[pwl] = supply_delayed"
  fi
  loop_deck "$name" "$code" "$cycles" "$step_cycle" "$supply_ns" "$fraction" <<CONTROL
save $run_saves
stop when time = $(phase_stop_ns)n
tran $max_step ${stop_ns}n 0 $max_step
$(phase_lines)
let stretch = ($period)/1e4
echo "reference_stretch = \$&stretch"
let first_edge_ns = $(phase_stop_ns) + ($first_ns - $(phase_stop_ns))*stretch
let lead = (rise_ns - first_edge_ns)*1e3 - $zero_phase_ps - ($error)
let delay_ps = lead - period_ps*floor(lead/period_ps)
let delay = delay_ps*1e-12
echo "delay_ps = \$&delay_ps"
compose reference values $(reference_pwl "$cycles" "$step_cycle")
let reference_times = (vector(length(reference)) - 2*floor(vector(length(reference))/2)) eq 0
let later = reference_times*(reference ge $(phase_stop_ns)e-9)
let reference_delayed = reference + ((reference - $(phase_stop_ns)e-9)*(stretch - 1) + delay)*later
alter @vref[pwl] = reference_delayed
$delay_supply
resume
write $name.raw $run_saves
CONTROL
  simulate "$name" "the transistor run"
  period_ok "$name" "$code"
  awk -v stretch="$(figure "$name" reference_stretch)" -v most="$max_stretch" 'BEGIN{exit !(stretch > 2 - most && stretch < most)}' \
    || { echo "loop: run $name asks a reference period outside the run's length at $corner" >&2; exit 1; }
}

measure() {  # name window step_cycle [offset_ps] [supply_step_cycle]
  "$loopmeas" "$1.raw" n=$n vdd="$vdd" ref="v(ref_src)" out="v(clk_out)" lock="v(locked)" inj="v(inj_en_in)" \
    late="v(late)" supply="$vdd:i(vvdd)" supply="$vdd:i(vvddr)" window="$2" step_cycle="$3" ${4:+offset_ps=$4} \
    ${5:+supply_step_cycle=$5} $code_bits > "$1_meas.log" \
    || { echo "loop: measurement of run $1 failed at $corner" >&2; cat "$1_meas.log" >&2; exit 1; }
}

report() {  # name -> its figures with the run's name in front
  sed "s/^/$1_/" "$1_meas.log"
}

phase_run preset_phase "$table_code"
calc balance balance ring=ring.log band="$band" code="$table_code" period_ps="$(figure preset_phase period_ps)" \
  target_ghz="$target_ghz"
balance=$(figure balance ip_balance_code)
lsb_ps=$(figure balance lsb_ps)
low_code=${balance%.*}
part_time presets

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
# Run L is the closed loop from the presets: two codes or more below the IP's
# balance, 30 ps late and at half a code, through the lock flag, which rises
# about 65 cycles after the first pulse, and 25 or more cycles of toggling.
# Run A starts 30 ps late at the code below the balance, which holds through
# its 19 cycles, and the reference steps 50 ps late at edge 15 for the model's
# comparison; edges 11 to 13 are its settled window. Run K toggles across the
# 127/128 carry: it starts on 127 one decision short of 128, and stretches the
# reference so that the toggle, which run L finds off the ring's balance by the
# detector's zero, sits halfway between them.
long_cycles=100
long_code=$((low_code - 2))
run_a_cycles=19
run_a_step=15
carry_cycles=28
carry_window=16
carry_code=127

calc carry_slope balance ring=ring.log band="$band" code="$carry_code" period_ps=1000 target_ghz="$target_ghz" > /dev/null
carry_lsb_ps=$(figure carry_slope lsb_ps)

long_job() {
  transistor_run run_l "$long_code" "$long_cycles" 0 "$start_error_ps"
  measure run_l lock 0
}

a_job() {
  transistor_run run_a "$low_code" "$run_a_cycles" "$run_a_step" "$start_error_ps"
  measure run_a 3 "$run_a_step"
}

carry_job() {  # toggle offset of run L in codes
  transistor_run run_k "$carry_code" "$carry_cycles" 0 0 "" 15 "$n*period_ps*exp(-(0.5 - ($1))*$carry_lsb_ps/1e4)"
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

spawn run_l long_job
spawn run_a a_job
spawn zero_term term_job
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

# Without a lock run K has no toggle to place, so it and the jitter are left out.
carry=0
if [ "$(figure run_l_meas locked)" = 1 ]; then
  spawn run_k carry_job "$(figure toggle toggle_offset_signed_codes)"
  join
  carry=1
else
  echo "loop: run L did not lock at $corner, so run K and the jitter figure are left out" >&2
fi
part_time transistors

# ZERO IN THE IP
# Run A's settled error before the step, taken back to zero detuning along
# the injection's transfer.
report run_a
calc zero_ip zero_ip run=run_a_meas.log asked_ps="$start_error_ps" balance="$balance" lsb_ps="$lsb_ps" \
  beta_late="$beta_late" beta_early="$beta_early"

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
