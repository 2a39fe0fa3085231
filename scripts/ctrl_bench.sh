#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: ctrl_bench.sh MODEL_PARAMETERS" >&2
    exit 2
fi
parameters=$1
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl/bench}
mkdir -p "$work"

if [ ! -f "$parameters" ]; then
    echo "missing $parameters" >&2
    exit 1
fi

if ! iverilog -g2012 -s wavdrop_ctrl_bench -o "$work/bench.vvp" "$root/rtl/wavdrop_ctrl.sv" \
        "$root/model/wavdrop_model.sv" "$root/model/wavdrop_ctrl_bench.sv" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "compile failed" >&2
    exit 1
fi

start=$(date +%s)
if ! vvp -n "$work/bench.vvp" "+parameters=$parameters" > "$work/bench.log" 2>&1; then
    cat "$work/bench.log" >&2
    echo "simulation failed" >&2
    exit 1
fi
if ! grep -q '^failures = [0-9][0-9]*$' "$work/bench.log"; then
    cat "$work/bench.log" >&2
    echo "no failure count" >&2
    exit 1
fi
grep -v '^\$finish\|: \$finish called' "$work/bench.log" || true
echo "bench wall time = $(($(date +%s) - start)) s"
