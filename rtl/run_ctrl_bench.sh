#!/bin/sh
# The figures are judged by the sign-off rows, so a failed check still exits 0.
# A failed compile or run, or a log without its closing lines, exits 1.
set -u
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
log="$out/tb_ebetrace_ctrl.log"

if ! iverilog -g2012 -o "$out/tb_ebetrace_ctrl.vvp" rtl/ebetrace_ctrl.sv rtl/tb_ebetrace_ctrl.sv; then
    echo "run_ctrl_bench.sh: iverilog failed" >&2
    exit 1
fi
if ! vvp -n "$out/tb_ebetrace_ctrl.vvp" > "$log" 2>&1; then
    cat "$log" >&2
    echo "run_ctrl_bench.sh: vvp failed" >&2
    exit 1
fi

# closing lines, in this order
tail=$(tail -n 3 "$log")
if ! printf '%s\n' "$tail" | sed -n 1p | grep -Eq '^failures = [0-9]+$' ||
   ! printf '%s\n' "$tail" | sed -n 2p | grep -Eq '^unknown_outputs = [0-9]+$' ||
   ! printf '%s\n' "$tail" | sed -n 3p | grep -Eq '^[0-9]+ passed, [0-9]+ failed$'; then
    cat "$log" >&2
    echo "run_ctrl_bench.sh: the log does not end with failures, unknown_outputs and the summary" >&2
    exit 1
fi

grep '^FAIL ' "$log" >&2
printf '%s\n' "$tail" | sed -n 1,2p
