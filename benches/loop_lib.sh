# Functions of the block and loop benches, sourced by benches/loop.sh after its settings.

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

await() {  # name... -> waits for the named jobs, failing the bench if one failed
  local name
  for name; do
    while [ ! -f "$name.done" ]; do sleep 2; done
    [ "$(cat "$name.done")" = 0 ] || { echo "loop: job $name failed at $corner" >&2; exit 1; }
  done
}

await_others() {  # name... -> waits for every job of the batch but the named ones
  local name skip
  for name in "${batch[@]}"; do
    for skip; do [ "$name" = "$skip" ] && continue 2; done
    await "$name"
  done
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
# settings, comment lines aside, so a patched cell or another corner never
# matches.
cache=$root/build/deck_cache
deck_text() {  # file -> its text and that of the files it includes, the kit's left out
  local include
  # signoff names the bench in a comment at the top of the netlist it hands
  # over, so comment lines, which never change a run, are left out.
  sed -e "s|$run|RUN|g" -e '/^\*/d' "$1"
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


# DETECTOR SKEW
skewed() {  # name volts -> the detector deck with its input skewed
  grep -q '^\.param skew_v=0$' "$root/benches/detector.sp" || { echo "loop: the detector deck has no skew_v" >&2; exit 1; }
  sed "s/^\.param skew_v=0$/.param skew_v=$2/" "$root/benches/detector.sp" > "$1.deck"
  run_deck "$1" "$run/$1.deck"
}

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
    ${5:+supply_step_cycle=$5} ${measure_extra:-} $code_bits > "$1_meas.log" \
    || { echo "loop: measurement of run $1 failed at $corner" >&2; cat "$1_meas.log" >&2; exit 1; }
}

report() {  # name -> its figures with the run's name in front
  sed "s/^/$1_/" "$1_meas.log"
}
