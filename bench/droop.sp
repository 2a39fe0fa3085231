droop path alone: trip, hysteresis, delay, unit interval, current and clear by a release
* VIN ramps up first, so the arm flop and the units start from their power-up state
vin vin 0 pwl(0 0 0.1u {vdd})

* the droop path's own supply, so its current can be read
vdroop vin droop_vin 0

* bias, divider and reference filter as in the core
vref vref_source 0 0.6
rref vref_source vref 10k
xbias vin 0 nb pb ldo_bias
xdiv vin 0 vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr 0 droop_tap ldo_divider

* VOUT
* idle at 0.80 V, a ramp of 65 mV/us to 0.735 V and back for trip and hysteresis, a release at 3 us, then a
* droop of 10 mV/ns at 3.5 us, about the slope of 20 mA into the 1 nF output capacitor halfway through the load edge,
* and a second release at 3.6 us while VOUT stays below the trip
vvout vout 0 pwl(0 0.8 0.6u 0.8 1.6u 0.735 1.8u 0.735 2.8u 0.8 3.5u 0.8 3.51u 0.7 3.8u 0.7)

* clock at 20 MHz, release pulse, test pins low, code empty
vclk clk 0 pulse(0 {vdd} 25n 0.3n 0.3n 24.7n 50n)
vrel rel 0 pwl(0 0 3u 0 3.0003u {vdd} 3.1u {vdd} 3.1003u 0 3.6u 0 3.6003u {vdd} 3.62u {vdd} 3.6203u 0)
vfreeze freeze 0 0
vforce force 0 0
vtest test_mode 0 0
vcode code 0 0

xdroop droop_vin 0 droop_tap vref_f nb clk rel freeze force test_mode
+ code code code code code code code code
+ droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7
+ drive_on0 drive_on1 drive_on2 drive_on3 drive_on4 drive_on5 drive_on6 drive_on7 ldo_droop

.control
save v(vin) v(vout) v(xdroop.below) i(vdroop)
+ drive_on0 drive_on1 drive_on2 drive_on3 drive_on4 drive_on5 drive_on6 drive_on7
+ droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7
* With the capacitors that hold the divider's feedback tap, a 0.5 ns largest step stopped this deck at fast_hot on
* a too small time step at 1.45 us, at node vref. 0.2 ns runs through.
tran 0.1n 3.8u 0 0.2n
meas tran vin_top find v(vin) at=0.5u
let half = vin_top/2

* current while armed and idle, over eight clock periods
meas tran supply avg i(vdroop) from=0.2u to=0.6u
let droop_iq_ua = supply*1e6

* trip on the slow ramp, and the comparator letting go on the way back
meas tran t_trip when v(drive_on0)=$&half rise=1
meas tran v_trip find v(vout) at=$&t_trip
meas tran t_back when v(xdroop.below)=$&half fall=1 td=1.6u
meas tran v_back find v(vout) at=$&t_back
let droop_trip_mv = v_trip*1000
let droop_hyst_mv = (v_back - v_trip)*1000

* the release clears every unit that the slow ramp set
* a unit never set counts as not cleared, so a dead path cannot pass
let held = 0
let left = 0
foreach q droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7
  meas tran before find v($q) at=2.95u
  meas tran after find v($q) at=3.3u
  let held = held + (before gt half)
  let left = left + (after gt half)
end
let droop_release_left = left + 8 - held

* fast droop: delay from VOUT crossing the trip to the first unit, then the interval of each next unit
meas tran t_cross when v(vout)=$&v_trip fall=1 td=3.4u
meas tran t_unit0 when v(drive_on0)=$&half rise=1 td=3.4u
let droop_delay_ns = (t_unit0 - t_cross)*1e9
let shortest = 1
let longest = 0
let last = t_unit0
foreach q drive_on1 drive_on2 drive_on3 drive_on4 drive_on5 drive_on6 drive_on7
  meas tran t_unit when v($q)=$&half rise=1 td=3.4u
  let interval = t_unit - last
  let shortest = shortest*(shortest le interval) + interval*(interval lt shortest)
  let longest = longest*(longest ge interval) + interval*(interval gt longest)
  let last = t_unit
end
let shortest_ns = shortest*1e9
let longest_ns = longest*1e9

* a release while VOUT stays low clears the units and leaves the path armed, so they return after the next
* falling edge
let cleared = 0
let back = 0
foreach q droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7
  meas tran during find v($q) at=3.63u
  meas tran later find v($q) at=3.78u
  let cleared = cleared + (during lt half)
  let back = back + (later gt half)
end
let droop_rearm_units = back*(cleared eq 8)

echo "droop_trip_mv = $&droop_trip_mv"
echo "droop_hyst_mv = $&droop_hyst_mv"
echo "droop_delay_ns = $&droop_delay_ns"
echo "droop_unit_ns = $&shortest_ns"
echo "droop_unit_ns = $&longest_ns"
echo "droop_iq_ua = $&droop_iq_ua"
echo "droop_release_left = $&droop_release_left"
echo "droop_rearm_units = $&droop_rearm_units"
.endc
.end
