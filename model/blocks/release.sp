release detector trip current and delay, code 0, TEST_MODE low
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/code.inc

* load
* The DC value falls slowly through zero, since X reaches the trip only once MPA carries less than the blocks
* that VOUT feeds. The transient releases 12 mA to 0.5 mA in 10 ns with one coarse unit on (2.8 to 8.1 mA over
* the corners), as after a load step. A release from MPA alone never cut MPA off, and the detector never tripped.
iload vout 0 dc 0.5m pwl(0 12m 50n 12m 60n 0.5m)

.control
save v(vin) v(vout) v(rel) v(xcore.x) v(xcore.release_ref) i(vpass)
alter vtest dc = 0

* slow fall, MPA's current where rel crosses half VIN
dc iload 0.2m -0.5m -2u
let mpa = i(vpass) * 500 / 501
let half = v(vin)[0] / 2
meas dc trip_current find mpa when v(rel) = half rise = 1
set release_current = "$&trip_current"

* fast release, X's crossing of the trip to rel at half VIN
alterparam coarse = 1
reset
alter vtest dc = 0
tran 50p 150n
let half = v(vin)[0] / 2
meas tran rel_before find v(rel) at = 50n
meas tran x_trip when v(xcore.x) = v(xcore.release_ref) rise = 1 td = 50n
meas tran rel_asserted when v(rel) = half rise = 1 td = 50n
let release_delay = rel_asserted - x_trip
if rel_before gt half
  echo "Error: rel is asserted before the load falls"
end

echo "release_current = $release_current"
echo "release_delay = $&release_delay"
.endc
.end
