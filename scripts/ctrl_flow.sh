#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/ctrl/flow
: "${PDK_ROOT:=/opt/pdk}"
: "${PYTHON:=python3}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
export PDK_ROOT

# synthesis to the routed design, two threads
# The flow runs in its own work folder, so nothing lands in the flow's tree or the sources. It starts afresh
# each time, since its make rules do not follow a changed configuration.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/wavdrop_ctrl/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  PYTHON_EXE="$(command -v "$PYTHON")" \
  OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta)" \
  YOSYS_EXE="$(command -v yosys)" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
echo "flow wall time $(($(date +%s) - start)) s"

# clock-to-output delay for d_cosim
# The floor of 1.1 ns keeps the delay above the benches' largest time step of 1 ns. d_cosim cuts a longer
# step back to the delay after an output, and a rejected step would then land before the time the logic has
# reached. The delay is rounded up to the next 0.5 ns, because with 2.1 and 2.3 ns ngspice stopped step_up and
# startup at fast_hot on a too small time step, while 2.0 and 2.5 ns ran through.
delay=$(CTRL_TIMING_CORNER=slow openroad -exit -no_init -threads 1 "$root/scripts/ctrl_timing.tcl" |
  sed -n 's/^clock_to_output_ns = //p')
if [ -z "$delay" ]; then
  echo "no clock-to-output delay from the routed controller" >&2
  exit 1
fi
awk -v delay="$delay" 'BEGIN {
  halves = int(delay * 2)
  if (halves < delay * 2) halves++
  tenths = halves * 5
  if (tenths < 11) tenths = 11
  printf "* the routed controller'"'"'s slowest clock-to-output delay at the slow corner, %.3f ns, rounded up\n", delay
  printf ".param controller_delay=%.1fn\n", tenths / 10
}' > "$root/build/ctrl/cosim_delay.inc"
cat "$root/build/ctrl/cosim_delay.inc"
