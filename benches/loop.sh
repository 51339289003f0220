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
model=$root/build/bin/merilo_model
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

for file in "$cosim" "$loopmeas" "$model" "$cells" "$header" "$netlist"; do
  [ -f "$file" ] || { echo "loop: missing $file" >&2; exit 1; }
done

n=10
target_ghz=1.0
step_ps=50
reset_ns=5
ref_delay_ns=3.02   # first reference edge, sets the starting phase error
fast_edges=6        # reference edges at 2 ns through the logic's start-up
start_error_ps=30   # run A's first pulse finds the ring this late
aim_tolerance_ps=5
aim_attempts=3
settled_ps=2        # run A's pre-injection error before the step
supply_step_v=0.02
detector_seeds=30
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
  local name=$1 deck=$2 head=${3:-$header}
  { head -n 1 "$root/$deck"; echo ".include $head"; echo ".include $netlist"; echo ".include $run/stdcells.spice"
    tail -n +2 "$root/$deck" | grep -v -E '^\.include \$ROOT/spice/(pulse_gen|ring_osc|tune_dac|divider|phase_detector|output_buffer)\.spice' \
      | sed "s|\\\$ROOT|$root|g"; } > "$name.sp"
  simulate "$name" "$deck"
}

figure() {  # run name -> the last value printed as "name = value"
  awk -v name="$2" '$1 == name && $2 == "=" {value = $3; found = 1} END {if (!found) exit 1; print value}' "$1.log" \
    || { echo "loop: run $1 printed no $2 at $corner" >&2; exit 1; }
}

# RING, INJECTION, DETECTOR ZERO, DAC AND CODE STEP
# The detector's mismatch seeds serve only the loop's jitter figure, so the
# blocks bench leaves them out and its model takes the nominal detector.
spawn ring run_deck ring benches/ring.sp
spawn zero run_deck zero benches/zero.sp
spawn inject run_deck inject benches/inject.sp
spawn dac run_deck dac benches/dac.sp
spawn dac_step run_deck dac_step benches/dac_step.sp

# The start-up deck buffers the DAC's lines through the kit's buf_2, as the IP does.
{ echo ".include $header"; echo ".include $run/stdcells.spice"; } > header_startup.spice
spawn startup run_deck startup benches/startup.sp header_startup.spice

# DETECTOR MISMATCH
# The nominal offset at this corner, then fixed seeds with the kit's mismatch on.
if [ "$mode" = loop ]; then
  grep -q '^\.param MC_MM_SWITCH=0' "$header" && grep -q '^\.option seed=' "$header" \
    || { echo "loop: the corner header has no mismatch switch or seed" >&2; exit 1; }
  spawn detector_nominal run_deck detector_nominal benches/detector.sp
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
  nominal=$(figure detector_nominal offset_ps)
  for ((seed = 1; seed <= detector_seeds; seed++)); do
    [ "$(figure "detector_seed$seed" bracket_ok)" = 1 ] || { echo "loop: detector seed $seed outside its bracket at $corner" >&2; exit 1; }
    worst=$(awk -v offset="$(figure "detector_seed$seed" offset_ps)" -v nominal="$nominal" -v w="$worst" \
      'BEGIN{d = offset - nominal; print ((d < 0 ? -d : d) > (w < 0 ? -w : w) ? d : w)}')
  done
  echo "detector_nominal_ps = $nominal"
  echo "detector_worst_deviation_ps = $(awk -v w="$worst" 'BEGIN{print (w < 0 ? -w : w)}')"
fi
worst_deviation=$(awk -v w="$worst" 'BEGIN{print (w < 0 ? -w : w)}')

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
# runs in the model: of the bands that hold the target, the one with the target
# nearest its mid-code frequency, then the code from a quadratic fit of ln f
# through codes 0, 128 and 255.
ln_fit='function ln_f(c) {
  return y0 * (c - 128) * (c - 255) / (128 * 255) - y1 * c * (c - 255) / (128 * 127) + y2 * c * (c - 128) / (255 * 127) }'
band=-1
best=1e9
for candidate in 7 6 5 4 3 2 1 0; do
  low=$(figure ring "f_low_ghz_band$candidate")
  middle=$(figure ring "f_mid_ghz_band$candidate")
  high=$(figure ring "f_high_ghz_band$candidate")
  distance=$(awk "BEGIN{
    if ($low > $target_ghz || $high < $target_ghz) { print -1; exit }
    d = log($target_ghz / $middle); print (d < 0 ? -d : d) }")
  if awk "BEGIN{exit !($distance >= 0 && $distance < $best)}"; then
    band=$candidate
    best=$distance
    code=$(awk -v low="$low" -v middle="$middle" -v high="$high" -v target="$target_ghz" "$ln_fit"'
      BEGIN {
        y0 = log(low); y1 = log(middle); y2 = log(high); y = log(target)
        lo = 0; hi = 255
        for (i = 0; i < 30; i++) {
          c = (lo + hi) / 2
          if (ln_f(c) < y) lo = c; else hi = c
        }
        printf "%d", (lo + hi) / 2 + 0.5 }')
  fi
done
[ "$band" -ge 0 ] || { echo "loop: no band reaches $target_ghz GHz at $corner" >&2; exit 1; }

table_ghz() {  # code -> the table's frequency at the preset band, from the same fit
  awk -v c="$1" -v low="$(figure ring "f_low_ghz_band$band")" -v middle="$(figure ring "f_mid_ghz_band$band")" \
    -v high="$(figure ring "f_high_ghz_band$band")" "$ln_fit"'
    BEGIN { y0 = log(low); y1 = log(middle); y2 = log(high); printf "%.6f", exp(ln_f(c)) }'
}
echo "table_code = $code"

# The model, fitted to this corner, settles from the table's code and names the
# two codes that tracking toggles between; the transistor runs start there.
if ! "$model" --warm "$band" "$code" 0 model.params > toggle.log 2> toggle_error.log; then
  echo "loop: the model's toggle run failed at $corner" >&2
  cat toggle_error.log >&2
  exit 1
fi
code=$(figure toggle settle_codes_low)
model_code=$code
echo "preset_band = $band"
echo "preset_code = $code"

beta=$(awk "BEGIN{late = $(figure inject beta_late); early = $(figure inject beta_early); print (late > early ? late : early)}")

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

period_ok() {  # name -> fails the bench unless the run printed a ring period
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

# Every run starts in lock with a chosen phase error. It stops just before the
# first pulse, reads the ring's free-running phase, and delays the later
# reference edges, and the supply step with them, to put the first pulse at the
# injection's zero plus the error. The last reference edge only closes the last
# judged cycle, and the lock flag moves only on rising edges, so a run ends 1 ns
# after that edge plus the longest delay, one ring period.
transistor_run() {  # name code cycles step_cycle error_ps [supply_step_edge] [fraction]
  local name=$1 code=$2 cycles=$3 step_cycle=$4 error=$5 supply_edge=${6:-} fraction=${7:-8} stop_ns supply_ns="" delay_supply=""
  stop_ns=$(awk "BEGIN{print $(reference_edge $((cycles - 1))) + 1 + 2}")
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
let lead = (rise_ns - $(reference_edge $((fast_edges + 2))))*1e3 - $zero_phase_ps - ($error)
let delay_ps = lead - period_ps*floor(lead/period_ps)
let delay = delay_ps*1e-12
echo "delay_ps = \$&delay_ps"
compose reference values $(reference_pwl "$cycles" "$step_cycle")
let reference_times = (vector(length(reference)) - 2*floor(vector(length(reference))/2)) eq 0
let reference_delayed = reference + delay*reference_times*(reference ge $(phase_stop_ns)e-9)
alter @vref[pwl] = reference_delayed
$delay_supply
resume
write $name.raw $run_saves
CONTROL
  simulate "$name" "the transistor run"
  period_ok "$name" "$code"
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

side_of() { awk -v share="$(figure "$1_meas" late_share)" 'BEGIN{print (share >= 0.5 ? 1 : -1)}'; }

# RUNS
# Runs B start at the zero on neighbouring codes, four at once: the toggle has
# sat one to two codes below the preset. Run A then starts from the preset code
# with a 30 ps late error, its first pulse at edge 8. At ss_hot one pulse leaves
# 0.36 of the error, so only from edge 11 is it within 2 ps of its settled value;
# edges 11 to 13 are judged and the reference steps at edge 15. Its first error
# is read against where it settles, so run B at the same code, started at the
# zero, aims it, and a run that still misses by more than 5 ps is aimed again
# from its own first error.
zero_phase_ps=$(figure inject zero_phase_ps)
run_a_cycles=19
run_a_step=15
run_b_cycles=13

# The ring inside the whole IP runs 0.5 to 1 % off the ring bench's table at
# the same code, which is more than one pulse pulls back, so the preset moves
# by the offset that a free run at the preset code shows.
lsb_ps=$(awk -v low="$(figure ring "f_low_ghz_band$band")" -v high="$(figure ring "f_high_ghz_band$band")" \
  'BEGIN{print 1e4 * log(high / low) / 255}')
phase_run preset_phase "$code"
moved=$(awk -v period="$(figure preset_phase period_ps)" -v table="$(table_ghz "$code")" -v lsb="$lsb_ps" 'BEGIN {
  codes = 1e4 * log(period * table / 1e3) / lsb
  printf "%d", codes < 0 ? codes - 0.5 : codes + 0.5 }')
echo "preset_offset_codes = $moved"
code=$((code + moved))
echo "run_a_code = $code"
part_time presets

# Tracking toggles between two neighbouring codes where the lower reads late and
# the upper early, so the search stops at the first such pair. Without one it
# walks three codes a batch from the end of the tried codes where the decisions
# point.
declare -A side_at=()
pair=""
find_pair() {
  local tried
  pair=""
  for tried in "${!side_at[@]}"; do
    if [ "${side_at[$tried]}" = 1 ] && [ "${side_at[$((tried + 1))]:-0}" = -1 ]; then pair="$tried $((tried + 1))"; fi
  done
}

b_job() {  # code
  transistor_run "run_b$1" "$1" "$run_b_cycles" 0 0
  measure "run_b$1" 3 0
}

a_job() {  # attempt error_ps
  transistor_run "run_a$1" "$code" "$run_a_cycles" "$run_a_step" "$2"
  measure "run_a$1" 3 "$run_a_step"
}

# RUN T
# Run T starts at the zero on the pair's lower code, with the integrator one
# decision short of the upper code, so tracking moves the code from its first
# decision on. Its window holds every cycle after the first pulse.
toggle_cycles=26
toggle_window=16
toggle_started=0

t_job() {  # code
  transistor_run run_t "$1" "$toggle_cycles" 0 0 "" 15
  measure run_t "$toggle_window" 0
}

start_toggle() {
  [ -n "$pair" ] && [ "$toggle_started" = 0 ] || return 0
  spawn run_t t_job "${pair%% *}"
  toggle_started=1
}

# SUPPLY RUNS
# Two runs at run A's code with the integrator at half a code, started at the
# zero like runs B, one of them with +20 mV on vddr 2 ns after edge 12. Only
# make supply runs them, and the bench ends after them.
supply_cycles=26
supply_edge=12

supply_job() {  # name [supply_step_edge]
  transistor_run "$1" "$code" "$supply_cycles" 0 0 "${2:-}"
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

walk() {  # -> spawns runs B three codes on from the tried end that the decisions point past
  local low high next
  codes=""
  low=$(printf '%s\n' "${!side_at[@]}" | sort -n | head -1)
  high=$(printf '%s\n' "${!side_at[@]}" | sort -n | tail -1)
  if [ "${side_at[$high]}" = 1 ]; then
    codes="$((high + 1)) $((high + 2)) $((high + 3))"
  elif [ "${side_at[$low]}" = -1 ]; then
    codes="$((low - 1)) $((low - 2)) $((low - 3))"
  fi
  for next in $codes; do spawn "run_b$next" b_job "$next"; done
}

# FIRST BATCH
for next in $((code - 2)) $((code - 1)) "$code" $((code + 1)); do
  spawn "run_b$next" b_job "$next"
done
join
for next in $((code - 2)) $((code - 1)) "$code" $((code + 1)); do
  side_at[$next]=$(side_of "run_b$next")
done
find_pair

# SECOND AND LATER BATCHES
attempt=1
aim=$(awk -v asked="$start_error_ps" -v first="$(figure "run_b${code}_meas" initial_error_ps)" \
  'BEGIN{printf "%.2f", asked - first}')
spawn run_a1 a_job 1 "$aim"
start_toggle
codes=""
[ -n "$pair" ] || walk
join
aim_missed() {
  awk -v first="$(figure "run_a${attempt}_meas" initial_error_ps)" -v asked="$start_error_ps" -v tolerance="$aim_tolerance_ps" \
    'BEGIN{d = first - asked; exit !((d < 0 ? -d : d) > tolerance)}'
}
for batch_count in 1 2; do
  for next in $codes; do side_at[$next]=$(side_of "run_b$next"); done
  find_pair
  again=0
  if [ -n "$pair" ] && [ "$toggle_started" = 0 ]; then
    start_toggle
    again=1
  fi
  if aim_missed && [ "$attempt" -lt "$aim_attempts" ]; then
    aim=$(awk -v aim="$aim" -v first="$(figure "run_a${attempt}_meas" initial_error_ps)" -v asked="$start_error_ps" \
      'BEGIN{printf "%.2f", aim - (first - asked)}')
    attempt=$((attempt + 1))
    spawn "run_a$attempt" a_job "$attempt" "$aim"
    again=1
  fi
  codes=""
  if [ -z "$pair" ]; then
    walk
    [ -z "$codes" ] || again=1
  fi
  [ "$again" = 1 ] || break
  join
done
if [ -n "$pair" ] && [ "$toggle_started" = 0 ]; then
  start_toggle
  join
fi
run_a=run_a$attempt

# ZERO IN THE IP
# Runs B start at the inject bench's zero, so each settles at minus its first
# error from that zero. Two neighbouring codes whose free-running periods
# straddle N periods a reference cycle are interpolated to zero detuning; if
# none is tried yet, runs B go on toward it, two codes a batch, twice at most.
target_period=$(awk "BEGIN{print 1e4 / $n}")
straddle=""
find_straddle() {
  local tried
  straddle=""
  for tried in "${!side_at[@]}"; do
    [ -n "${side_at[$((tried + 1))]:-}" ] || continue
    if awk -v low="$(figure "run_b$tried" period_ps)" -v high="$(figure "run_b$((tried + 1))" period_ps)" \
      -v target="$target_period" 'BEGIN{exit !(low >= target && high < target)}'; then
      straddle="$tried $((tried + 1))"
    fi
  done
}
find_straddle
for batch_count in 1 2; do
  [ -z "$straddle" ] || break
  low=$(printf '%s\n' "${!side_at[@]}" | sort -n | head -1)
  high=$(printf '%s\n' "${!side_at[@]}" | sort -n | tail -1)
  if awk -v period="$(figure "run_b$high" period_ps)" -v target="$target_period" 'BEGIN{exit !(period >= target)}'; then
    codes="$((high + 1)) $((high + 2))"
  else
    codes="$((low - 1)) $((low - 2))"
  fi
  for next in $codes; do spawn "run_b$next" b_job "$next"; done
  join
  for next in $codes; do side_at[$next]=$(side_of "run_b$next"); done
  find_straddle
done
# A run whose code moved before its window did not settle at its own code.
held=1
if [ -n "$straddle" ]; then
  for tried in $straddle; do
    [ "$(figure "run_b${tried}_meas" code_changes)" = 0 ] && [ "$(figure "run_b${tried}_meas" code_changes_before)" = 0 ] \
      || { held=0; echo "loop: run B at code $tried changed its code, so zero_in_ip_ps is not printed at $corner" >&2; }
  done
fi
if [ -n "$straddle" ] && [ "$held" = 1 ]; then
  set -- $straddle
  echo "zero_codes = $straddle"
  for tried in "$1" "$2"; do
    echo "zero_detuning_ps_code$tried = $(awk -v period="$(figure "run_b$tried" period_ps)" -v n="$n" 'BEGIN{printf "%.2f", n * period - 1e4}')"
    echo "zero_settled_ps_code$tried = $(awk -v first="$(figure "run_b${tried}_meas" initial_error_ps)" 'BEGIN{printf "%.2f", -first}')"
  done
  echo "zero_in_ip_ps = $(awk -v n="$n" -v p_low="$(figure "run_b$1" period_ps)" -v p_high="$(figure "run_b$2" period_ps)" \
    -v e_low="$(figure "run_b${1}_meas" initial_error_ps)" -v e_high="$(figure "run_b${2}_meas" initial_error_ps)" 'BEGIN {
      d_low = n * p_low - 1e4; d_high = n * p_high - 1e4
      printf "%.2f", -(e_low + (e_high - e_low) * (0 - d_low) / (d_high - d_low)) }')"
elif [ -z "$straddle" ]; then
  echo "loop: no two neighbouring runs B straddle the free-running balance at $corner, so zero_in_ip_ps is not printed" >&2
fi

for tried in $(printf '%s\n' "${!side_at[@]}" | sort -n); do
  echo "decision_code$tried = ${side_at[$tried]}"
done
echo "run_a_attempts = $attempt"
report "$run_a"
part_time transistors

# TOGGLE PAIR
# The pair's time-interval error is read against run A's settled offset.
offset=$(figure "${run_a}_meas" ref_to_out_ps)
counts_ok=0
if [ -n "$pair" ]; then
  set -- $pair
  echo "toggle_codes = $pair"
  previous=run_b$1
  current=run_b$2
  measure "$previous" 3 0 "$offset"
  measure "$current" 3 0 "$offset"
  report "$previous"
  report "$current"
  counts_ok=$(awk -v a="$(figure "${previous}_meas" count_ok)" -v b="$(figure "${current}_meas" count_ok)" 'BEGIN{print (a == 1 && b == 1) ? 1 : 0}')
  tie_low=$(awk -v a="$(figure "${previous}_meas" tie_low_ps)" -v b="$(figure "${current}_meas" tie_low_ps)" 'BEGIN{print (a < b ? a : b)}')
  tie_high=$(awk -v a="$(figure "${previous}_meas" tie_high_ps)" -v b="$(figure "${current}_meas" tie_high_ps)" 'BEGIN{print (a > b ? a : b)}')
  echo "dj_fixed_codes_pp_ps = $(awk "BEGIN{printf \"%.2f\", $tie_high - $tie_low}")"

  # The ring's free-running balance is interpolated from the periods that the
  # pair's runs B measured before their first pulse, so it may lie outside the pair.
  report run_t
  counts_ok=$(awk -v a="$counts_ok" -v t="$(figure run_t_meas count_ok)" 'BEGIN{print (a == 1 && t == 1) ? 1 : 0}')
  balance=$(awk -v low="$1" -v p_low="$(figure "run_b$1" period_ps)" -v p_high="$(figure "run_b$2" period_ps)" \
    -v target="$(awk "BEGIN{print 1e4 / $n}")" 'BEGIN {
      if (p_low <= p_high) exit 1
      printf "%.2f", low + (p_low - target) / (p_low - p_high) }') \
    || { echo "loop: the ring's period does not fall from code $1 to $2 at $corner" >&2; exit 1; }
  echo "free_running_balance_code = $balance"
  echo "toggle_offset_codes = $(awk -v mean="$(figure run_t_meas code_mean)" -v balance="$balance" \
    'BEGIN{d = mean - balance; printf "%.2f", d < 0 ? -d : d}')"
else
  echo "loop: no code reading late next to one reading early near $code at $corner, so the toggle is not found" >&2
fi

# SETTLING RUN
# The model, fitted to this corner's block runs, takes the loop from the preset
# codes and run A's starting error to lock, then through the same reference
# step. Its ring is the ring bench's table, so it starts at the preset code
# without the free run's offset.
initial=$(figure "${run_a}_meas" initial_error_ps)
if ! "$model" --warm "$band" "$model_code" "$initial" model.params > settle.log 2> settle_error.log; then
  echo "loop: the model's settling run failed at $corner" >&2
  cat settle_error.log >&2
  exit 1
fi
sed 's/^/settle_run_/' settle.log | grep -v '_step_response_'

# LOCK
# Locked when the settling run locks and holds, the transistor cycles count
# exactly N in every judged cycle, run A's aimed start error is at least halved
# and the step pulled back, and the tracking pair reads late on its lower code
# and early on its upper one.
aimed=1
aim_missed && aimed=0
echo "run_a_aimed = $aimed"
locked=$(awk -v settle="$(figure settle settle_locked)" -v initial="$initial" -v aimed="$aimed" \
  -v settled="$(figure "${run_a}_meas" worst_error_ps)" -v step0="$(figure "${run_a}_meas" step_error_ps_0)" \
  -v step2="$(figure "${run_a}_meas" step_error_ps_2)" -v count_a="$(figure "${run_a}_meas" count_ok)" \
  -v counts_ok="$counts_ok" 'BEGIN {
    abs_i = initial < 0 ? -initial : initial; abs_s = settled < 0 ? -settled : settled
    pulled = aimed == 1 && abs_s < abs_i / 2
    stepped = step0 < -30 && step2 > step0 / 2
    print (settle == 1 && count_a == 1 && counts_ok == 1 && pulled && stepped) ? 1 : 0 }')
echo "locked = $locked"

# MODEL AGAINST TRANSISTORS
# The largest difference between the two step responses over the transistor
# cycles after the step, in percent of the step. Both are taken against the
# settled error before the step, so the step is compared only once run A's
# error has settled.
spread=$(figure "${run_a}_meas" worst_error_ps)
if awk -v spread="$spread" -v limit="$settled_ps" 'BEGIN{exit !((spread < 0 ? -spread : spread) <= limit)}'; then
  step_error=$(for ((k = 0; k < 3; k++)); do
    echo "$(figure "${run_a}_meas" "step_error_ps_$k") $(figure settle "step_response_ps_$k")"
  done | awk -v step="$step_ps" 'NF == 2 {d = $1 - $2; d = d < 0 ? -d : d; if (d > worst) worst = d; count++}
    END {if (count != 3) exit 1; printf "%.1f", worst / step * 100}') \
    || { echo "loop: a step response is missing at $corner" >&2; exit 1; }
  echo "step_error_pct = $step_error"
else
  echo "loop: run A's error before the step spreads $spread ps, more than $settled_ps ps, so the step is not compared at $corner" >&2
fi

# SUPPLY STEP IN THE MODEL
# The transistor runs that it is checked against run in make supply.
echo "model_supply_move_ps = $(figure model supply_step_early_ps)"
echo "model_supply_settled_ps = $(figure model supply_step_move_ps)"

# DETERMINISTIC JITTER WITH THE DETECTOR'S MISMATCH
# An offset of the detector's zero moves the tracking zero, so the ring is left
# detuned by beta times that offset each reference cycle.
dj_detector=$(awk "BEGIN{printf \"%.2f\", $beta * $worst_deviation}")
echo "beta = $beta"
echo "dj_detector_pp_ps = $dj_detector"
if [ -n "$pair" ]; then
  changes=$(figure run_t_meas code_changes)
  if [ "$changes" -ge 2 ]; then
    dj_toggle=$(figure run_t_meas dj_loop_pp_ps)
    echo "dj_toggle_pp_ps = $dj_toggle"
    echo "dj_pp_ps = $(awk "BEGIN{printf \"%.2f\", $dj_toggle + $dj_detector}")"
  else
    echo "loop: tracking changed the code $changes times in run T's window at $corner, so its jitter is not judged" >&2
  fi
fi
echo "power_mw = $(figure "${run_a}_meas" power_mw)"
part_time finish
bench_time
