#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
runs=$(mktemp -d -t reference_fo4.XXXXXX)
trap 'rm -rf "$runs"' EXIT

# One run for each corner and pfet length, all at once
jobs=()
for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
  for lp in 0.15 0.18; do
    "$root/bench/corner_run.sh" "$root/bench/reference_fo4.sp" "$corner" "lp=$lp" > "$runs/${corner}_$lp" &
    jobs+=($!)
  done
done
for job in "${jobs[@]}"; do
  wait "$job"
done

printf '%-14s %-6s %-8s %-9s %-9s\n' corner lp_um tr_tf rise_ps fall_ps
for corner in tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95; do
  for lp in 0.15 0.18; do
    figures=()
    for name in tr_tf rise_ps fall_ps; do
      value=$(awk -v name="$name" '$1 == name {print $3}' "$runs/${corner}_$lp")
      if ! [[ $value =~ ^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "no figure $name at $corner with lp = $lp" >&2
        exit 1
      fi
      figures+=("$value")
    done
    printf '%-14s %-6s %-8.3f %-9.2f %-9.2f\n' "$corner" "$lp" "${figures[@]}"
  done
done
