#!/usr/bin/env bash
set -euo pipefail

corner=${1:?usage: model/make_params.sh CORNER [PROJECT_ROOT]}
root=${2:-.}
runs=$root/build/signoff
benches=(ring inject dac dac_step startup)

# CORNER
deck=$runs/merilo.sim.ring/spec/ring/$corner/run.sp
[ -f "$deck" ] || { echo "make_params: no ring run at $corner, run: signoff sim signoff/merilo.toml ring --corner $corner" >&2; exit 1; }
read -r vdd temp < <(awk 'NR == 1 && /^\* run at / {gsub(/,/, ""); print $5, $7; found = 1} END {exit !found}' "$deck") \
  || { echo "make_params: no corner line in $deck" >&2; exit 1; }

# The inject bench's rows sit at the crossings only, so its run at the corner's
# own point is made with --at temp=T and lands in a folder named for it.
# The start-up deck runs only inside the blocks bench, whose run folder keeps its log.
log_of() {
  local folder=$runs/merilo.sim.$1/spec/$1 candidate at
  if [ "$1" = startup ]; then
    echo "$runs/merilo.sim.blocks/spec/blocks/$corner/startup.log"
    return
  fi
  if [ ! -f "$folder/$corner/run.log" ]; then
    for candidate in "$folder/${corner}_temp_"*/run.log; do
      at=${candidate#"$folder/${corner}_temp_"}
      at=${at%/run.log}
      case $at in *_*) continue ;; esac
      awk -v a="$at" -v t="$temp" 'BEGIN{exit !(a + 0 == t + 0)}' && { echo "$candidate"; return; }
    done
  fi
  echo "$folder/$corner/run.log"
}

for bench in "${benches[@]}"; do
  [ -f "$(log_of "$bench")" ] || { echo "make_params: no $bench run at $corner, run: signoff sim signoff/merilo.toml $bench --corner $corner (inject: add --at temp=T, startup: the blocks bench)" >&2; exit 1; }
done

# FIGURES
# Only exact "name = number" lines count; a figure printed twice keeps its last value.
figures() {
  awk -v bench="$1" '$2 == "=" && NF == 3 && $1 ~ /^[a-z][a-z0-9_]*$/ && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {
    value[$1] = $3; if (!($1 in order)) { order[$1] = ++count; name[count] = $1 } }
    END { for (k = 1; k <= count; ++k) print bench "." name[k] " = " value[name[k]] }' "$(log_of "$1")"
}

# DETECTOR MISMATCH
# The samples' mean is the detector's own zero, which the zero bench already holds,
# so only the sample farthest from it is kept, with its sign.
samples=("$runs"/merilo.sim.detector/spec/detector/${corner}_sample_*/run.log)
[ -f "${samples[0]}" ] || { echo "make_params: no detector mismatch samples at $corner" >&2; exit 1; }
mismatch=$(awk '$1 == "offset_ps" && $2 == "=" && NF == 3 {value[FILENAME] = $3}
  END {
    for (f in value) {sum += value[f]; ++count}
    if (count < 2) exit 1
    mean = sum / count
    for (f in value) if ((value[f] - mean)^2 > worst^2) worst = value[f] - mean
    printf "%.4g %d\n", worst, count
  }' "${samples[@]}") || { echo "make_params: detector samples without offset_ps" >&2; exit 1; }

# DETECTOR ZERO
# Until the zero bench prints its signed offsets, the detector zero is taken on the
# injection zero, and the file says so.
zero_names=(offset_ps_n8_fast offset_ps_n8_slow offset_ps_n12_fast offset_ps_n12_slow)
zero=""
[ -f "$(log_of zero)" ] && zero=$(figures zero)
zero_note=""
for name in "${zero_names[@]}"; do
  grep -q "^zero.$name = " <<< "$zero" || zero_note="# The zero bench run printed no signed offsets, so every zero.offset_ps_* below is 0."
done
if [ -n "$zero_note" ]; then
  echo "make_params: no signed detector offsets from the zero bench, taken as 0 ps" >&2
  zero=$(for name in "${zero_names[@]}"; do echo "zero.$name = 0"; done)
fi

body=$(
  echo "corner.vdd = $vdd"
  echo "corner.temp_c = $temp"
  for bench in "${benches[@]}"; do figures "$bench"; done
  echo "$zero"
  echo "detector.mismatch_ps = ${mismatch% *}"
)

# REQUIRED NAMES
need=(ring.supply_pct_per_v ring.drift_pct inject.points inject.f_ghz inject.gate_shift_ps_per_v inject.locked_move_ps_per_v
      inject.restorer_shift_ps_per_v dac.settle_ns startup.startup_us
      dac_step.kick_up_major_ps dac_step.kick_down_major_ps dac_step.kick_up_minor_ps dac_step.kick_down_minor_ps
      zero.offset_ps_n8_fast zero.offset_ps_n8_slow zero.offset_ps_n12_fast zero.offset_ps_n12_slow)
for band in 0 1 2 3 4 5 6 7; do
  need+=(ring.f_low_ghz_band$band ring.f_mid_ghz_band$band ring.f_high_ghz_band$band)
done
points=$(awk '$1 == "inject.points" {print int($3)}' <<< "$body")
for ((k = 0; k < ${points:-0}; k++)); do need+=(inject.error_ps_$k inject.moved_ps_$k); done
missing=0
for name in "${need[@]}"; do
  grep -q "^$name = " <<< "$body" || { echo "make_params: $name missing at $corner" >&2; missing=1; }
done
[ $missing -eq 0 ] || exit 1

# Band 7 is the fastest in the model's numbering.
awk '$1 == "ring.f_high_ghz_band0" {slow = $3} $1 == "ring.f_high_ghz_band7" {fast = $3}
     END {exit !(fast > slow)}' <<< "$body" \
  || { echo "make_params: the ring bench's band 7 is not its fastest" >&2; exit 1; }

commit=$(git -C "$root" rev-parse --short HEAD)
dirty=$(git -C "$root" status --porcelain -- spice benches signoff | grep -q . && echo " with uncommitted changes" || true)
sources="${benches[*]}"
[ -n "$zero_note" ] || sources="$sources zero"
echo "# Generated by model/make_params.sh from signoff sim runs of $sources and detector (${mismatch#* } samples) at $corner, commit $commit$dirty."
[ -z "$zero_note" ] || echo "$zero_note"
echo "$body"
