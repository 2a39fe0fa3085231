X against X_REF with MPA at its set current, code 0
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/code.inc

* load
* 2.0 mA is the set current that the shift's slice stands for; MPA carries it and the divider's 4 uA
bload vout 0 i = 2m * min(max(v(vout) / 0.1, 0), 1)

.control
op
let x_err_mv = (v(xcore.x) - v(xcore.x_ref)) * 1000
let mpa_ma = i(vpass) * 500 / 501 * 1000
echo "x_err_mv = $&x_err_mv"
echo "mpa_ma = $&mpa_ma"
.endc
.end
