#!/usr/bin/env bash
set -euo pipefail

# With --figures the script exits 0 once both figures are printed, whatever they are, so that
# the sign-off judges a failing bench as a failed row rather than a run that gave no value.
judge=1
if [ "${1:-}" = "--figures" ]; then
    judge=0
    shift
fi

root=$(cd "$(dirname "$0")/.." && pwd)
out="${1:-$root/build/sequencer}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
log="$out/sequencer_tb.log"
cd "$root"

# BUILD
iverilog -g2012 -Wall -o "$out/sequencer_tb.vvp" rtl/sequencer.sv tb/sequencer_tb.sv

# SIMULATE
if ! vvp -n "$out/sequencer_tb.vvp" > "$log" 2>&1; then
    cat "$log" >&2
    echo "sequencer testbench did not finish" >&2
    exit 1
fi

# FIGURES
status=0
for figure in failures unknown_outputs; do
    found=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
    if [ "$found" -ne 1 ]; then
        echo "expected one '$figure = N' line in $log, found $found" >&2
        status=1
    else
        line=$(grep -E "^$figure = [0-9]+$" "$log")
        echo "$line"
        if [ "$judge" -eq 1 ] && [ "${line##* = }" -ne 0 ]; then
            status=1
        fi
    fi
done
grep -vE "^(failures|unknown_outputs) = |finish called at" "$log" >&2 || true
if [ "$status" -ne 0 ]; then
    echo "sequencer testbench reports failures or unknown outputs, or its figures are missing" >&2
fi
exit $status
