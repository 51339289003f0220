#!/usr/bin/env bash
set -euo pipefail

bench=build/bin/merilo_logic
parameters=${LOGIC_PARAMETERS:-tests/cases/merilo_tt.params}

for file in "$bench" "$parameters"; do
  [ -f "$file" ] || { echo "logic: missing $file" >&2; exit 1; }
done

# CASES AROUND THE MODEL
"$bench" "$parameters" || { echo "logic: $bench failed" >&2; exit 1; }

# RESET TEST IN ICARUS
if ! reset=$(make --no-print-directory reset-test 2>&1); then
  echo "logic: make reset-test failed" >&2
  echo "$reset" >&2
  exit 1
fi
grep -E '^reset_unknowns = [0-9]+$' <<< "$reset" || { echo "logic: reset test printed no reset_unknowns" >&2; exit 1; }
