vout accuracy at 0.5 and 20 mA, before trim
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/code.inc

.param load=0.5m
* load
* The load stops drawing below 0.1 V, as a digital core does. An ideal current source let the operating point
* settle with VOUT pulled below ground, X_REF with it and the shift's copy railed, a state no real load reaches.
bload vout 0 i = {load} * min(max(v(vout) / 0.1, 0), 1)
vsearch_load search_load 0 {load}  $ the load as a node voltage, for the code search

.control
op
let light = (v(vout) - 0.8) * 1000
set light_text = "$&light"

alterparam load = 20m
.include $ROOT/bench/search.inc
let heavy = (v(vout) - 0.8) * 1000

echo "vout_err_light_mv = $light_text"
echo "vout_err_heavy_mv = $&heavy"
echo "heavy_code_units = $units_high"
.endc
.end
