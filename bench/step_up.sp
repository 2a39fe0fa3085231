load step from 0.5 to 20 mA, whole circuit with the controller
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/pins.inc
.include $ROOT/bench/controller.inc
.param reset_end=100n

* load
* 0.5 mA idles with the code at 0 until 2 us, then the 10 ns edge, then the array takes over
iload vout 0 pwl(0 0.5m 2u 0.5m 2.01u 20m)

.control
save vout vin i(vpass) rel code0 code1 code2 code3 code4 code5 code6 code7 code8
tran 0.5n 7u
.include $ROOT/bench/record.inc
wrdata step_up.txt vout impa code
.endc
.end
