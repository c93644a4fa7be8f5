#!/usr/bin/env bash
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the PDK install}"

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/bench/q_load_write.sp

for corner in tt_025C_1v80 ss_100C_1v60; do
  case $corner in
    tt_025C_1v80) process=tt temp=25 vdd=1.8 ;;
    ss_100C_1v60) process=ss temp=100 vdd=1.6 ;;
  esac

  run=$root/build/q_load/$corner
  mkdir -p "$run"

  # RUN FOLDER
  cat > "$run/.spiceinit" <<EOF
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
EOF
  cat > "$run/corner.spice" <<EOF
.param vdd=$vdd
.temp $temp
.include \$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_$process.spice
EOF

  # SIMULATION
  start=$(date +%s%N)
  (cd "$run" && ngspice -b "$deck" > ngspice.log 2>&1)
  end=$(date +%s%N)
  elapsed_ms=$(( (end - start) / 1000000 ))

  echo "corner = $corner"
  grep -E '^(q_final|write_lead)_' "$run/ngspice.log"
  printf 'run_time_s = %d.%03d\n' $(( elapsed_ms / 1000 )) $(( elapsed_ms % 1000 ))
done
