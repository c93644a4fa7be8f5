#!/usr/bin/env bash
# Every test of the project, in the order CI runs them; stops at the first failure.
set -euo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
times=()

step() {
    local name=$1
    shift
    local start end
    start=$(date +%s.%N)
    echo "== $name"
    if ! "$@"; then
        stop "$name"
    fi
    end=$(date +%s.%N)
    times+=("$(printf '%-24s %6.1f s' "$name" "$(echo "$end - $start" | bc)")")
}

tests() {
    local output
    output=$(mktemp)
    if tests/run "$@" | tee "$output"; then
        status=0
    else
        status=1
    fi
    read -r filePassed _ fileFailed _ < <(tail -n 1 "$output" | tr -d ',')
    passed=$((passed + filePassed))
    failed=$((failed + fileFailed))
    rm -f "$output"
    return $status
}

pin_access() {
    local status=0
    make -s pin-access || status=$?
    grep -v '^access sky130_' build/pin_access.txt
    [ "$status" -eq 0 ] && passed=$((passed + 1))
    return $status
}

signoff_run() {
    local output
    output=build/signoff.txt
    signoff run signoff/geral.toml | tee "$output"
    tail -n 1 "$output" | grep -Eq '^SIGNOFF (PASS|OPEN)' && passed=$((passed + 1))
}

summary() {
    echo "== step times"
    printf '%s\n' "${times[@]}"
    echo "$passed passed, $failed failed"
}

stop() {
    echo "== $1 failed"
    failed=$((failed + 1))
    summary
    exit 1
}

# grep exits 1 when it selects no line, which is an empty list here
open_items() {
    local items status=0
    if [ ! -e signoff/pending ]; then
        echo "signoff/pending is missing"
        return 1
    fi
    items=$(grep -v -e '^#' -e '^$' signoff/pending) || status=$?
    if [ "$status" -gt 1 ]; then
        echo "signoff/pending could not be read"
        return 1
    fi
    echo "${items:-none}"
}

# UNIT TESTS
step "unit tests" tests tests/runner.test tests/network.test tests/euler.test tests/sizing.test tests/route.test tests/spice.test tests/describe.test tests/verilog.test

# CENTRAL CELLS
step "layout and netlists" make all
step "pin access" pin_access
step "extraction" make -s extract
step "characterisation" make -s characterise
step "verilog models" make -s verilog

# BLOCK
step "block" make -s block
step "block test" tests tests/block.test
step "cell tests" tests tests/cells.test tests/schematic.test tests/pin_access.test
step "planned cells" tests tests/planned.test
step "bench tests" tests tests/leakage.test tests/reference.test tests/balance.test tests/char.test

# SIGN-OFF
echo "== open items (signoff/pending)"
open_items || stop "open items"
step "signoff run" signoff_run

summary
