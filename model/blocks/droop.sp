droop path trip, hysteresis, delay and unit interval, code 0
vin vin 0 {vdd}

* bias, divider and reference filter as in the core
vref vref_source 0 0.6
rref vref_source vref 10k
xbias vin 0 nb pb ldo_bias
xdiv vin 0 vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr 0 droop_tap ldo_divider

* VOUT
* A slow ramp down to 0.735 V and back gives the trip and the hysteresis. A release at 4.6 us clears the units
* that the ramp set. At 5 us VOUT falls by 10 mV/ns, about the slope of a 20 mA step into the 1 nF output
* capacitor, for the delay and the unit interval. At 5.2 us VOUT rises back to 0.8 V in 1 ns, for the let-go.
vvout vout 0 pwl(0 0.8 0.5u 0.8 2.5u 0.735 3u 0.735 4.5u 0.8 5u 0.8 5.01u 0.7 5.2u 0.7 5.201u 0.8 5.3u 0.8)

* clock at 20 MHz, which arms the path at its falling edges; test pins low, code empty
vclk clk 0 pulse(0 {vdd} 25n 0.3n 0.3n 24.7n 50n)
vrel rel 0 pwl(0 0 4.6u 0 4.6003u {vdd} 4.7u {vdd} 4.7003u 0)
vfreeze freeze 0 0
vforce force 0 0
vtest test_mode 0 0
vcode code 0 0

xdroop vin 0 droop_tap vref_f nb clk rel freeze force test_mode
+ code code code code code code code code
+ droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7
+ drive_on0 drive_on1 drive_on2 drive_on3 drive_on4 drive_on5 drive_on6 drive_on7 ldo_droop

.control
save v(vin) v(vout) v(xdroop.below) drive_on0 drive_on7
tran 0.1n 5.3u 0 0.5n
let half = v(vin)[0] / 2

* trip on the slow ramp, and the comparator letting go on the way back
meas tran trip_time when v(drive_on0) = half rise = 1
meas tran trip_level find v(vout) at = trip_time
meas tran back_time when v(xdroop.below) = half fall = 1 td = 2.5u
meas tran back_level find v(vout) at = back_time
let droop_trip = trip_level
let droop_hysteresis = back_level - trip_level

* fast droop, from VOUT crossing the trip to the first unit, then the mean interval over the next seven
meas tran cleared find v(drive_on0) at = 4.9u
if cleared gt half
  echo "Error: the release left the first unit on"
end
meas tran cross_time when v(vout) = droop_trip fall = 1 td = 4.9u
meas tran first_time when v(drive_on0) = half rise = 1 td = 4.9u
meas tran last_time when v(drive_on7) = half rise = 1 td = 4.9u
let droop_delay = first_time - cross_time
let droop_interval = (last_time - first_time) / 7

* let-go, from VOUT rising through the trip and hysteresis to the comparator's output falling
let release_level = droop_trip + droop_hysteresis
meas tran up_time when v(vout) = release_level rise = 1 td = 5.15u
meas tran free_time when v(xdroop.below) = half fall = 1 td = 5.15u
let droop_letgo = free_time - up_time

echo "droop_trip = $&droop_trip"
echo "droop_hysteresis = $&droop_hysteresis"
echo "droop_delay = $&droop_delay"
echo "droop_interval = $&droop_interval"
echo "droop_letgo = $&droop_letgo"
.endc
.end
