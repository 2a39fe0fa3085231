load step from 20 to 0.5 mA, whole circuit with the controller
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/pins.inc
.include $ROOT/bench/controller.inc
.param reset_end=100n

* load
* 20 mA from reset, the code settles by 3 us, then the 10 ns falling edge
* The load rises to 20 mA during reset: an operating point at 20 mA with the code at 0 failed gmin and source
* stepping at fast_hot and fell back to a transient operating point of about 12 minutes.
iload vout 0 pwl(0 0.5m 50n 0.5m 60n 20m 3u 20m 3.01u 0.5m)

.control
save vout vin i(vpass) i(varray) rel code0 code1 code2 code3 code4 code5 code6 code7 code8
tran 0.5n 5u 0 1n
.include $ROOT/bench/record.inc
let iarray = i(varray)
wrdata step_down.txt vout impa code release iarray
.endc
.end
