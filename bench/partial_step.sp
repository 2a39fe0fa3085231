partial load decreases from 20 mA to 17 and to 10 mA and back, whole circuit with the controller
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/pins.inc
.include $ROOT/bench/controller.inc
.param reset_end=100n

* load
* 20 mA from reset until the code settles at 3 us, then down to 17 mA and back, then down to 10 mA and back,
* 10 ns edges, 2 us at each level so that the code settles again
* The load rises to 20 mA during reset: an operating point at 20 mA with the code at 0 failed gmin and source
* stepping at fast_hot and fell back to a transient operating point of about 12 minutes.
iload vout 0 pwl(0 0.5m 50n 0.5m 60n 20m 3u 20m 3.01u 17m 5u 17m 5.01u 20m 7u 20m 7.01u 10m 9u 10m 9.01u 20m)

.control
save vout vin i(vpass) rel code0 code1 code2 code3 code4 code5 code6 code7 code8
tran 0.5n 11u 0 1n
.include $ROOT/bench/record.inc
wrdata partial_step.txt vout impa code release
.endc
.end
