searched code at the bench's load, operating points with the array's gates driven by sources
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/code.inc

* load
* The load stops drawing below 0.1 V, as a digital core does. An ideal current source let the operating point
* settle with VOUT pulled below ground, X_REF with it and the shift's copy railed, a state no real load reaches.
.param iload=20m
bload vout 0 i = {iload} * min(max(v(vout) / 0.1, 0), 1)
vsearch_load search_load 0 {iload}  $ the load as a node voltage, for the code search

.control
.include $ROOT/bench/search.inc
echo "searched_units = $units_high"
.endc
.end
