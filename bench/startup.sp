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

.control
save vout vin i(vpass) rel code0 code1 code2 code3 code4 code5 code6 code7 code8 xcore.xdroop.trip
tran 0.5n 8u
.include $ROOT/bench/record.inc
wrdata startup.txt vout impa code
.include $ROOT/bench/droop_count.inc
.endc
.end
