line step at 20 mA, VIN 0.12 V either side of the corner's VIN, whole circuit with the controller
vin vin 0 pwl(0 {vdd - 0.12} 3u {vdd - 0.12} 4u {vdd + 0.12} 5.5u {vdd + 0.12} 6.5u {vdd - 0.12})
.include $ROOT/bench/harness.inc
.include $ROOT/bench/pins.inc
.include $ROOT/bench/controller.inc
.param reset_end=100n

* load
* 20 mA from reset, so the code settles by 3 us before VIN moves
* The load rises to 20 mA during reset: an operating point at 20 mA with the code at 0 failed gmin and source
* stepping at fast_hot and fell back to a transient operating point of about 12 minutes.
iload vout 0 pwl(0 0.5m 50n 0.5m 60n 20m)

.control
save vout vin
tran 0.5n 8u 0 1n
meas tran start find v(vout) at = 2.9u
let deviation = abs(v(vout) - start)
meas tran peak max deviation from = 3u to = 8u
let vout_dev_mv = peak * 1000
echo "vout_dev_mv = $&vout_dev_mv"
.endc
.end
