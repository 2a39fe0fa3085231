release detector alone: rising and falling trip at X, hysteresis and delay
vin vin 0 {vdd}

* bias and divider as in the core
vref vref_source 0 0.6
rref vref_source vref 10k
xbias vin 0 nb pb ldo_bias
xdiv vin 0 vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr 0 droop_tap ldo_divider
vvout vout 0 0.8

* X, as fractions of VIN about X_REF at 0.35 VIN
* 60 mV above X_REF as at 0.5 mA, a slow ramp up to 0.2 VIN above it and back for the two trips, then at 10 us
* a 1 ns step from the light-load level to 100 mV past the rising trip for the delay, and at 10.2 us a 1 ns
* step back for the let-go delay
vx x 0 pwl(0 {0.35*vdd+0.06} 1u {0.35*vdd+0.06} 5u {0.55*vdd} 9u {0.35*vdd} 9.5u {0.35*vdd+0.06}
+ 10u {0.35*vdd+0.06} 10.001u {0.475*vdd+0.1} 10.2u {0.475*vdd+0.1} 10.201u {0.35*vdd+0.06} 10.4u {0.35*vdd+0.06})
vtest test_mode 0 0

xrelease vin 0 x release_ref nb test_mode rel rel_n hold ldo_release

* gates of the 24 array drivers on rel_n
crel_n rel_n 0 200f

.control
save v(vin) v(x) v(x_ref) v(release_ref) v(rel)
tran 0.2n 10.4u
let half = v(vin)[0]/2

* trips on the slow ramp
meas tran t_rise when v(rel)=$&half rise=1 td=1u
meas tran x_rise find v(x) at=$&t_rise
meas tran ref_rise find v(x_ref) at=$&t_rise
meas tran t_fall when v(rel)=$&half fall=1 td=5u
meas tran x_fall find v(x) at=$&t_fall
meas tran ref_fall find v(x_ref) at=$&t_fall
let release_rise_mv = (x_rise - ref_rise)*1000
let release_fall_mv = (x_fall - ref_fall)*1000
let release_hyst_mv = release_rise_mv - release_fall_mv

* delay from X crossing the rising trip to rel at half VIN
meas tran t_cross when v(x)=$&x_rise rise=1 td=9.9u
meas tran t_rel when v(rel)=$&half rise=1 td=9.9u
let release_delay_ns = (t_rel - t_cross)*1e9

* let-go delay from X crossing the falling trip to rel at half VIN
meas tran t_back when v(x)=$&x_fall fall=1 td=10.1u
meas tran t_free when v(rel)=$&half fall=1 td=10.1u
let release_letgo_ns = (t_free - t_back)*1e9

echo "release_rise_mv = $&release_rise_mv"
echo "release_fall_mv = $&release_fall_mv"
echo "release_hyst_mv = $&release_hyst_mv"
echo "release_delay_ns = $&release_delay_ns"
echo "release_letgo_ns = $&release_letgo_ns"
.endc
.end
