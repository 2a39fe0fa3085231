#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: ctrl_reset.sh GATE_NETLIST" >&2
    exit 2
fi
gates=$1
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-$root/build/ctrl/reset}
mkdir -p "$work"
test=$root/model/wavdrop_ctrl_reset.sv

for file in "$gates" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v"; do
    if [ ! -f "$file" ]; then
        echo "missing $file" >&2
        exit 1
    fi
done

# one simulation a netlist
# The kit's cell models hold specify paths that Icarus cannot read, so the
# gate netlist is compiled without them (zero delay).
run() {
    name=$1
    shift
    if ! iverilog -g2012 "$@" -o "$work/$name.vvp" "$test" > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        echo "$name netlist: compile failed" >&2
        exit 1
    fi
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        cat "$work/$name.log" >&2
        echo "$name netlist: simulation failed" >&2
        exit 1
    fi
    count=$(sed -n 's/^unknown_bits = \([0-9][0-9]*\)$/\1/p' "$work/$name.log")
    if [ -z "$count" ]; then
        cat "$work/$name.log" >&2
        echo "$name netlist: no unknown count" >&2
        exit 1
    fi
    grep '^unknown at' "$work/$name.log" | sed "s/^/$name netlist, /" || true
    checks=$(sed -n 's/^checks = //p' "$work/$name.log")
    echo "$name netlist: $count unknown output bits in $checks checks"
    total=$((total + count))
}

total=0
run rtl "$root/rtl/wavdrop_ctrl.sv"
run gates -gno-specify "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$gates"
echo "unknown_outputs = $total"
