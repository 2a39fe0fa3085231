headroom of M1, the buffer and the sink at 0.5 and 20 mA
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/code.inc

.param load=0.5m
* load
* The load stops drawing below 0.1 V, as a digital core does. An ideal current source let the operating point
* settle with VOUT pulled below ground, X_REF with it and the shift's copy railed, a state no real load reaches.
bload vout 0 i = {load} * min(max(v(vout) / 0.1, 0), 1)
vsearch_load search_load 0 {load}  $ the load as a node voltage, for the code search

.include $ROOT/bench/shadows.inc

.control
op
.include $ROOT/bench/margins.inc
set m1_light = "$&m1"
set buffer_light = "$&buffer"
set sink_light = "$&sink"

alterparam load = 20m
.include $ROOT/bench/search.inc
.include $ROOT/bench/margins.inc
let m1 = min(m1, $m1_light)
let buffer = min(buffer, $buffer_light)
let sink = min(sink, $sink_light)

echo "m1_margin_mv = $&m1"
echo "buffer_margin_mv = $&buffer"
echo "sink_margin_mv = $&sink"
.endc
.end
