* droop trips over the run, at the droop's trip node, a trip already high at the start counting as one
* The level is half the lowest VIN.
* A missing vector stops the count, so no run can print a zero that it never measured.
let trip_high = v(xcore.xdroop.trip) gt 0.54
let trip_last = length(trip_high) - 1
let trip_rise = (trip_high[1,trip_last] - trip_high[0,trip_last - 1]) gt 0
let droop_trips = floor(mean(trip_rise)*trip_last + 0.5) + trip_high[0]
echo "droop_trips = $&droop_trips"
