full code forced in test mode with VOUT held at 0.800 V, whole circuit with the controller
* The row runs this deck at VIN 1.08 V, because the full code's current is specified at the lowest VIN,
* where the array units have the least gate drive.
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/controller.inc
.param reset_end=100n

* test pins
* TEST_MODE is high from the start and falls at 5 us. FREEZE stays high, so the code read after the exit
* is what the exit's clear left, not the loop's steps against the held VOUT. FORCE rises after the reset,
* because a FORCE already high when a clear ends does not load, and falls before the exit.
vtest test_source 0 pwl(0 {vdd} 5u {vdd} 5.0003u 0)
vfreeze freeze_source 0 {vdd}
rfreeze freeze_source freeze 1k
vforce force_source 0 pwl(0 0 0.2u 0 0.2003u {vdd} 4.75u {vdd} 4.7503u 0)
rforce force_source force 1k

* forced code, coarse 8 and fine 16
vhigh high_source 0 {vdd}
vlow low_source 0 0
rforce_code8 high_source force_code8 1k
rforce_code7 low_source force_code7 1k
rforce_code6 low_source force_code6 1k
rforce_code5 low_source force_code5 1k
rforce_code4 high_source force_code4 1k
rforce_code3 low_source force_code3 1k
rforce_code2 low_source force_code2 1k
rforce_code1 low_source force_code1 1k
rforce_code0 low_source force_code0 1k

* VOUT held through 0.01 ohm, which MPA's full current and the array's move by about 1 mV
vhold hold_source 0 0.8
rhold hold_source vout 0.01

* set point
* The divider's feedback tap is 0.75 VOUT, so 11.25 mV on VREF moves the loop's set point by 15 mV. The
* current flows through the 10 kohm VREF source, since VREF takes no DC load. The set point lies 15 mV below
* 0.800 V until 1.5 us, with VG1 at its low rail and X high, and 15 mV above from 3.5 us, with VG1 high and X
* low, so that no release can act at the exit. With VOUT held, 15 mV of error would take VG1 across its
* range only after several microseconds, so the set point is pushed 300 mV up between the two cases.
ivref 0 vref pwl(0 -1.125u 1.5u -1.125u 1.51u 22.5u 3.5u 22.5u 3.51u 1.125u)

.control
save vout vin i(vpass) i(varray) rel code0 code1 code2 code3 code4 code5 code6 code7 code8
tran 0.5n 5.5u 0 1n
.include $ROOT/bench/record.inc
let iarray = i(varray)
wrdata forced_code.txt iarray code vout impa release
.endc
.end
