load step from 0.5 to 20 mA, whole circuit with the controller
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/pins.inc
.include $ROOT/bench/controller.inc
.param reset_end=100n

* load
* 0.5 mA idles with the code at 0 until the edge, then 10 ns to 20 mA, then the array takes over
* The edge sits at the worst clock phase of a sweep at tt made with an earlier droop path: edges from 2.000 to
* 2.045 us in 5 ns steps undershot by 110.8 to 111.5 mV, and by 127.8 mV at 2.045 us, where that path fired twice.
* The edge now falls 20 clock periods earlier at the same phase, as VOUT has settled at 0.5 mA by 1 us.
* The post command's --edge carries the same time, or the edge that a row sets.
.param edge=1.045u
iload vout 0 pwl(0 0.5m {edge} 0.5m {edge+10n} 20m)

.control
save vout vin i(vpass) rel code0 code1 code2 code3 code4 code5 code6 code7 code8 xcore.xdroop.trip droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7 coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7
* The run ends at 5 us, since where MPA carries the whole step, as at slow_cold, the fine loop takes the code up
* one unit an edge and settles it near 3.9 us.
tran 0.5n 5u 0 1n
.include $ROOT/bench/record.inc
wrdata step_up.txt vout impa code release
.include $ROOT/bench/droop_count.inc
.include $ROOT/bench/droop_unheld.inc
.endc
.end
