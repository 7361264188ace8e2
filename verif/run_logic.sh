#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_logic.sh : controller logic bench and reset test
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# ==== One simulation and its figure ==========================================

# Runs a built simulation, passes its output on, and fails unless it exits
# cleanly and prints its figure line exactly once.
run() {
    local figure=$1
    shift
    local output status=0

    output=$("$@" 2>&1) || status=$?
    printf '%s\n' "$output"
    if [ "$status" -ne 0 ]; then
        echo "run_logic: $1 exited with status $status" >&2
        exit 1
    fi
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" <<< "$output")" -ne 1 ]; then
        echo "run_logic: $1 printed no single $figure line" >&2
        exit 1
    fi
}

# ==== Verilator bench and Icarus reset test ==================================

for program in build/logic/lieda_ctrl_tb build/logic/lieda_ctrl_reset.vvp; do
    if [ ! -f "$program" ]; then
        echo "run_logic: $program is missing, run make logic" >&2
        exit 1
    fi
done

run failures build/logic/lieda_ctrl_tb +verilator+quiet
run unknown_outputs vvp -n build/logic/lieda_ctrl_reset.vvp
