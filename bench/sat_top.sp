headroom of M1, the buffer and the sink with MPA at the top of its dead zone
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/code.inc

.param load=0.5m
* load
* The load stops drawing below 0.1 V, as a digital core does (bench/sat.sp).
bload vout 0 i = {load} * min(max(v(vout) / 0.1, 0), 1)

.include $ROOT/bench/shadows.inc

.control
* bracket of the threshold
* With the code at 0 MPA carries the load alone. The array stays idle while the sensor reads MPA below I_hi, so
* every load below the one that brings S to thr_hi is a state the regulator holds at DC.
set load_low = 0.5e-3
set load_high = 8e-3
op
let bracket = v(xcore.s) lt v(xcore.xdiv.thr_hi)
set bracket_text = "$&bracket"
alterparam load = $load_high
reset
op
let bracket = $bracket_text * (v(xcore.s) gt v(xcore.xdiv.thr_hi))
set bracket_text = "$&bracket"

* bisection on the load
* 14 halvings of 7.5 mA leave the load 0.5 uA below the threshold.
* Loop state lives in shell variables, because each op starts a new plot and drops the vectors of the last.
set step_count = 0
let steps = 0
while steps lt 14
  let middle = ($load_low + $load_high) / 2
  set middle_text = "$&middle"
  alterparam load = $middle_text
  reset
  op
  if v(xcore.s) gt v(xcore.xdiv.thr_hi)
    set load_high = $middle_text
  else
    set load_low = $middle_text
  end
  let steps = $step_count + 1
  set step_count = "$&steps"
end

* highest load below the threshold
alterparam load = $load_low
reset
op
.include $ROOT/bench/margins.inc
let mpa = 1000 * i(vpass)
let below = v(xcore.s) lt v(xcore.xdiv.thr_hi)
if $bracket_text * below gt 0
  echo "top_mpa_ma = $&mpa"
  echo "m1_margin_mv = $&m1"
  echo "buffer_margin_mv = $&buffer"
  echo "follower_margin_mv = $&follower"
  echo "follower_sink_margin_mv = $&follower_sink"
  echo "pull_down_margin_mv = $&pull_down"
  echo "shift_source_margin_mv = $&shift_source"
  echo "shift_sink_margin_mv = $&shift_sink"
  echo "sink_margin_mv = $&sink"
else
  echo "the sensor's threshold lies outside 0.5 to 8 mA with the code at 0"
end
.endc
.end
