load step from 10 to 0.5 mA with the code frozen at 0, so that MPA carries the whole load, whole circuit with the controller
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/controller.inc
.include $ROOT/bench/force_low.inc
.param reset_end=100n

* test pins
* FREEZE is high from the start, so the code stays at the 0 that reset leaves, the droop path stays disarmed
* and MPA alone carries the load, as after a release that cleared the array or with the code frozen low.
vtest test_source 0 0
vfreeze freeze_source 0 {vdd}
rfreeze freeze_source freeze 1k

* load
* 10 mA lies within MPA's reach in regulation at every corner. At slow_hot, the weakest, VOUT still sits 11 mV
* low and rising at 1.5 us. The load rises during reset and falls at 1.5 us with a 10 ns edge.
iload vout 0 pwl(0 0.5m 50n 0.5m 60n 10m 1.5u 10m 1.51u 0.5m)

.control
save vout vin i(vpass) rel code0 code1 code2 code3 code4 code5 code6 code7 code8
tran 0.5n 2.5u 0 1n
.include $ROOT/bench/record.inc
wrdata pass_fall.txt vout code impa release
.endc
.end
