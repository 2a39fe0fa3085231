sensor gain and current thresholds, VOUT held at 0.80 V
vin vin 0 {vdd}
vpass vin vpass 0

* pass stage with VOUT held and MPA's gate swept from a source
vout vout 0 0.8
vgate vg1 0 0.32
vpg pg_pass 0 0.75
xbias vin 0 nb pb ldo_bias

* power stage with the array off, divider for the thresholds
vref vref_source 0 0.6
rref vref_source vref 10k
xdiv vin 0 vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr vin droop_tap ldo_divider
xpower vin vpass vin 0 vout vg1 pg pg_pass x rep x_ref vref_f shc shc nb vin
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 p1 p1 wavdrop_power
xsense vin 0 vout rep rep s nb ldo_isense

.control
op
let threshold_high = v(xdiv.thr_hi)
let threshold_low = v(xdiv.thr_lo)
set threshold_high = "$&threshold_high"
set threshold_low = "$&threshold_low"

* S against MPA's current, which is VPASS's current less MPr's 1/501
let top = v(vin) - 0.1
set top = "$&top"
dc vpg 0.2 $top 2m
let mpa = i(vpass) * 500 / 501
meas dc sense_at_1ma find v(s) when mpa = 1m cross = 1
meas dc sense_at_3ma find v(s) when mpa = 3m cross = 1
let sense_ratio = (sense_at_3ma - sense_at_1ma) / 2m

echo "sense_ratio = $&sense_ratio"
echo "threshold_high = $threshold_high"
echo "threshold_low = $threshold_low"
.endc
.end
