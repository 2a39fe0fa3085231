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
set wr_singlescale
set wr_vecnames
wrdata psr.txt rejection

* supply split at 100 kHz
* MPA's source and the array have pins of their own in the harness, so the AC source moves onto each pin in turn
* and the core's share (amplifier, bias, divider, FVF and logic) is what remains of the whole. The pins' sources
* run from vin to the pin, so their AC enters inverted.
ac lin 1 100k 100k
let share_re = real(v(vout))
let share_im = imag(v(vout))
set total_re = "$&share_re"
set total_im = "$&share_im"
alter vin acmag = 0
alter vpass acmag = 1
ac lin 1 100k 100k
let share_re = real(-v(vout))
let share_im = imag(-v(vout))
set pass_re = "$&share_re"
set pass_im = "$&share_im"
alter vpass acmag = 0
alter varray acmag = 1
ac lin 1 100k 100k
let share_re = real(-v(vout))
let share_im = imag(-v(vout))
set array_re = "$&share_re"
set array_im = "$&share_im"
alter varray acmag = 0
alter vin acmag = 1
let psr_pass_db = -db(sqrt(($pass_re) ^ 2 + ($pass_im) ^ 2))
let psr_array_db = -db(sqrt(($array_re) ^ 2 + ($array_im) ^ 2))
let core_re = ($total_re) - ($pass_re) - ($array_re)
let core_im = ($total_im) - ($pass_im) - ($array_im)
let psr_core_db = -db(sqrt(core_re ^ 2 + core_im ^ 2))
echo "psr_pass_db = $&psr_pass_db"
echo "psr_array_db = $&psr_array_db"
echo "psr_core_db = $&psr_core_db"
.endc
.end
