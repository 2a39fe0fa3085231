load release with the load returning 50, 200 and 500 ns later, whole circuit with the controller
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/pins.inc
.include $ROOT/bench/controller.inc
.param reset_end=100n

* load
* 20 mA from reset until the code settles at 3 us, then three drops to 0.5 mA with 10 ns edges, the return
* edge starting 50, 200 and 500 ns after the falling one, and 2.5 us between drops for the code to settle again
.param gap=2.5u
* The load rises to 20 mA during reset: an operating point at 20 mA with the code at 0 failed gmin and source
* stepping at fast_hot and fell back to a transient operating point of about 12 minutes.
iload vout 0 pwl(0 0.5m 50n 0.5m 60n 20m
+ 3u 20m 3.01u 0.5m 3.05u 0.5m 3.06u 20m
+ {3u + gap} 20m {3.01u + gap} 0.5m {3.2u + gap} 0.5m {3.21u + gap} 20m
+ {3u + 2 * gap} 20m {3.01u + 2 * gap} 0.5m {3.5u + 2 * gap} 0.5m {3.51u + 2 * gap} 20m)

.control
save vout vin i(vpass) rel code0 code1 code2 code3 code4 code5 code6 code7 code8
tran 0.5n 10.5u 0 1n
.include $ROOT/bench/record.inc
wrdata return_step.txt vout impa code release
.endc
.end
