quiescent current at 0.5 mA, comparators clocked, controller as kit-cell transistors
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/build/ctrl/wavdrop_ctrl_gates.sp
.include $ROOT/build/ctrl/sg13g2_stdcell.sp

.include $ROOT/bench/pins.inc
.param reset_end=100n

xcontroller vin 0 clk rst_n rel freeze force test_mode cmp_hi cmp_lo cmp_i force_code8 force_code7 force_code6 force_code5 force_code4 force_code3 force_code2 force_code1 force_code0
+ fine_on15 fine_on14 fine_on13 fine_on12 fine_on11 fine_on10 fine_on9 fine_on8 fine_on7 fine_on6 fine_on5 fine_on4 fine_on3 fine_on2 fine_on1 fine_on0
+ coarse_on7 coarse_on6 coarse_on5 coarse_on4 coarse_on3 coarse_on2 coarse_on1 coarse_on0 thr_hi_sel
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 wavdrop_ctrl_gates

iload vout 0 0.5m

.control
save i(vin) vout code0 code1 code2 code3 code4
tran 0.5n 2u
meas tran supply avg i(vin) from = 1u to = 2u
let iq_ua = -supply * 1e6 - 500
echo "iq_ua = $&iq_ua"
.endc
.end
