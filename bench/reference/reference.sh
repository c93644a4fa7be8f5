#!/usr/bin/env bash
# usage: bench/reference/reference.sh [--write]
set -euo pipefail
exec tclsh "$(dirname "$0")/reference.tcl" "$@"
