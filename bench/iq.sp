quiescent current at 0.5 mA, comparators clocked, routed controller as kit-cell transistors
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/build/ctrl/wavdrop_ctrl_routed.sp
.include $ROOT/build/ctrl/sg13g2_stdcell.sp

.include $ROOT/bench/pins.inc
.param reset_end=100n

xcontroller clk cmp_hi cmp_i cmp_lo force freeze rel rst_n test_mode thr_hi_sel
+ coarse_on7 coarse_on6 coarse_on5 coarse_on4 coarse_on3 coarse_on2 coarse_on1 coarse_on0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
+ droop_on7 droop_on6 droop_on5 droop_on4 droop_on3 droop_on2 droop_on1 droop_on0
+ fine_on15 fine_on14 fine_on13 fine_on12 fine_on11 fine_on10 fine_on9 fine_on8 fine_on7 fine_on6 fine_on5 fine_on4 fine_on3 fine_on2 fine_on1 fine_on0
+ force_code8 force_code7 force_code6 force_code5 force_code4 force_code3 force_code2 force_code1 force_code0 vin_ctrl 0 wavdrop_ctrl

* controller's supply ramp
* The controller's supply comes up from 0 in the first 50 ns, while reset is held, as at power-up. With its
* flops powered at the operating point, source stepping failed to converge at slow_cold.
vctrl_ramp vin vin_ctrl pwl(0 {vdd} 50n 0)

iload vout 0 0.5m

.control
* The mean over these four clock periods still rises after the reset, settling with a time constant of about
* 0.2 us. In a run to 1.2 us at tt it read 0.14 uA below the mean over 1.0 to 1.2 us, and the
* same window read 0.14 uA apart in runs that ended at 1.0 and 1.2 us, so a later window buys no accuracy.
save i(vin) xcore.xdroop.trip
tran 0.5n 0.8u 0 1n
meas tran supply avg i(vin) from = 0.6u to = 0.8u
let iq_ua = -supply * 1e6 - 500
echo "iq_ua = $&iq_ua"
.include $ROOT/bench/droop_count.inc
.endc
.end
