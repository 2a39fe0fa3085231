supply rejection at 100 kHz and 20 mA, code frozen
vin vin 0 dc {vdd} ac 1
.include $ROOT/bench/harness.inc
.include $ROOT/bench/code.inc

.param load=20m
* load
* The load stops drawing below 0.1 V, as a digital core does. An ideal current source let the operating point
* settle with VOUT pulled below ground, X_REF with it and the shift's copy railed, a state no real load reaches.
bload vout 0 i = {load} * min(max(v(vout) / 0.1, 0), 1)
vsearch_load search_load 0 {load}  $ the load as a node voltage, for the code search

.control
.include $ROOT/bench/search.inc
ac dec 10 10k 10meg
let rejection = -db(v(vout))
meas ac psr_db find rejection at = 100k
.endc
.end
