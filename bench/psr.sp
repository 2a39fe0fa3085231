supply rejection at 100 kHz and 20 mA, code frozen
vin vin 0 dc {vdd} ac 1
.include $ROOT/bench/harness.inc
.include $ROOT/bench/code.inc

.param load=20m
iload vout 0 {load}

.control
.include $ROOT/bench/search.inc
ac dec 10 10k 10meg
let rejection = -db(v(vout))
meas ac psr_db find rejection at = 100k
.endc
.end
