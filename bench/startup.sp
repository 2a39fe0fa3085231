start-up from a 2 us VIN ramp
vin vin 0 pwl(0 0 2u {vdd})
.include $ROOT/bench/harness.inc
.include $ROOT/bench/pins.inc
.include $ROOT/bench/controller.inc
.param reset_end=2u

* load
* The load draws its current once VOUT is above 0.1 V, as a digital core does; a plain current source
* would pull VOUT below ground through the junctions while VIN is still low.
bload vout 0 i = {iload} * min(max(v(vout) / 0.1, 0), 1)
vload_level load_level 0 {iload}  $ the load as a source value, for the run's length

.control
save vout vin i(vpass) rel code0 code1 code2 code3 code4 code5 code6 code7 code8 xcore.xdroop.trip
* run length
* At 20 mA the code last moves at 6.1 us at slow_cold. At 0.5 mA the code stays at 0, and a run ending at 6 us
* moved VOUT's final mean by at most 0.07 mV and the start-up time by at most 2 ns at the four corners.
let stop = 8u - 2u * (@vload_level[dc] lt 1m)
set stop_text = "$&stop"
tran 0.5n $stop_text 0 1n
.include $ROOT/bench/record.inc
wrdata startup.txt vout impa code
.include $ROOT/bench/droop_count.inc
.endc
.end
