comparator trip points and decision time, window dividers included

vin vin 0 {vdd}

* clock pin through its source impedance
vclkpin clkpin 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclkpin clkpin clk_in 200
xclk vin 0 clk_in clk clkb ldo_clk
cctrl clk 0 100f

* reference through its source impedance, filtered in each divider
vref vref_source 0 0.6
rref vref_source vref 10k

* inputs
* Each input is a searched level plus a step source, which is zero during the search and then moves the input
* 10 mV to either side of the trip point, changing 5 ns after each falling clock edge.
.param overdrive=0
vhigh high_level 0 0.85
vhigh_step vout_high high_level pulse(0 0 40n 1n 1n 49n 100n)
vlow low_level 0 0.75
vlow_step vout_low low_level pulse(0 0 40n 1n 1n 49n 100n)
vsense sense_level 0 0.35
vsense_step sense_source sense_level pulse(0 0 40n 1n 1n 49n 100n)

* CMP_HI and CMP_LO, each on its own divider from its own VOUT
xdiv_high vin 0 vout_high vref vref_f_high tap_lo_high fb_high tap_hi_high x_ref_high release_ref_high thr_high vin droop_tap_high ldo_divider
xcmp_high vin 0 clk tap_hi_high vref_f_high cmp_hi ldo_cmp_n
xdiv_low vin 0 vout_low vref vref_f_low tap_lo_low fb_low tap_hi_low x_ref_low release_ref_low thr_low vin droop_tap_low ldo_divider
xcmp_low vin 0 clk vref_f_low tap_lo_low cmp_lo ldo_cmp_n

* CMP_I, sensor node through the sensor's 63.6 kohm against thr_hi of a divider at 0.80 V
vout_sense vout_sense 0 0.8
xdiv_sense vin 0 vout_sense vref vref_f_sense tap_lo_sense fb_sense tap_hi_sense x_ref_sense release_ref_sense thr vin droop_tap_sense ldo_divider
rsense sense_source s 63.6k
cs s 0 15f
xcmp_i vin 0 clk clkb s thr cmp_i ldo_cmp_p

* latch loads, the controller's input bridges
cq_high cmp_hi 0 10f
cq_low cmp_lo 0 10f
cq_i cmp_i 0 10f

.control
save v(clk) v(cmp_hi) v(cmp_lo) v(cmp_i) v(thr) v(vin) v(vout_high) v(tap_hi_high) v(vout_low) v(tap_lo_low)

* trip search
* Each comparator decides twice from its input's operating point, and the level is halved towards the trip.
* The ends of the range must give opposite decisions, or the comparator is not working.
op
let half = v(vin) / 2
set half = "$&half"
set high_low = 0.83
set high_high = 0.87
set low_low = 0.73
set low_high = 0.77
set sense_low = 0.33
set sense_high = 0.37

alter vhigh dc = $high_low
alter vlow dc = $low_low
alter vsense dc = $sense_low
tran 50p 64n
let q_high_at_low = v(cmp_hi)[length(time) - 1] gt $half
let q_low_at_low = v(cmp_lo)[length(time) - 1] gt $half
let q_i_at_low = v(cmp_i)[length(time) - 1] gt $half
set q_high_at_low = "$&q_high_at_low"
set q_low_at_low = "$&q_low_at_low"
set q_i_at_low = "$&q_i_at_low"
alter vhigh dc = $high_high
alter vlow dc = $low_high
alter vsense dc = $sense_high
tran 50p 64n
let opposite = (v(cmp_hi)[length(time) - 1] gt $half) ne $q_high_at_low
let opposite = opposite * ((v(cmp_lo)[length(time) - 1] gt $half) ne $q_low_at_low)
let opposite = opposite * ((v(cmp_i)[length(time) - 1] gt $half) ne $q_i_at_low)
if opposite eq 0
  echo "Error: a comparator gives the same decision at both ends of its search range"
end

repeat 11
  let middle = ($high_low + $high_high) / 2
  set high_middle = "$&middle"
  let middle = ($low_low + $low_high) / 2
  set low_middle = "$&middle"
  let middle = ($sense_low + $sense_high) / 2
  set sense_middle = "$&middle"
  alter vhigh dc = $high_middle
  alter vlow dc = $low_middle
  alter vsense dc = $sense_middle
  tran 50p 64n
  if (v(cmp_hi)[length(time) - 1] gt $half) eq $q_high_at_low
    set high_low = $high_middle
  else
    set high_high = $high_middle
  end
  if (v(cmp_lo)[length(time) - 1] gt $half) eq $q_low_at_low
    set low_low = $low_middle
  else
    set low_high = $low_middle
  end
  if (v(cmp_i)[length(time) - 1] gt $half) eq $q_i_at_low
    set sense_low = $sense_middle
  else
    set sense_high = $sense_middle
  end
end
let high_trip = ($high_low + $high_high) / 2
let low_trip = ($low_low + $low_high) / 2
let sense_trip = ($sense_low + $sense_high) / 2
set high_trip = "$&high_trip"
set low_trip = "$&low_trip"
set sense_trip = "$&sense_trip"
let sense_threshold = v(thr)[0]
let cmp_hi_offset = high_trip - 0.85
let cmp_lo_offset = low_trip - 0.75
let cmp_i_offset = sense_trip - sense_threshold
echo "cmp_hi_offset = $&cmp_hi_offset"
echo "cmp_lo_offset = $&cmp_lo_offset"
echo "cmp_i_offset = $&cmp_i_offset"

* decision time at 10 mV overdrive about each trip point
* The divider comparators see VOUT's step scaled by their tap, so VOUT moves 10 mV over that fraction.
let step_high = 10m * v(vout_high)[0] / v(tap_hi_high)[0]
let step_low = 10m * v(vout_low)[0] / v(tap_lo_low)[0]
let step_sense = 10m
let below = $high_trip - step_high
let above = $high_trip + step_high
set below = "$&below"
set above = "$&above"
alter vhigh dc = 0
alter @vhigh_step[pulse] = [ $below $above 40n 1n 1n 49n 100n ]
let below = $low_trip - step_low
let above = $low_trip + step_low
set below = "$&below"
set above = "$&above"
alter vlow dc = 0
alter @vlow_step[pulse] = [ $below $above 40n 1n 1n 49n 100n ]
let below = $sense_trip - step_sense
let above = $sense_trip + step_sense
set below = "$&below"
set above = "$&above"
alter vsense dc = 0
alter @vsense_step[pulse] = [ $below $above 40n 1n 1n 49n 100n ]
tran 20p 230n

* clock edges at 60, 110, 160 and 210 ns, each answered by a toggle
let worst = 0
foreach q cmp_hi cmp_lo cmp_i
  foreach start 55 105 155 205
    meas tran delay_{$q}_{$start} trig v(clk) val=$half rise=1 td={$start}n targ v($q) val=$half cross=1 td={$start}n
    let worst = worst * (worst ge delay_{$q}_{$start}) + delay_{$q}_{$start} * (delay_{$q}_{$start} gt worst)
  end
end
let cmp_delay = worst
echo "cmp_delay = $&cmp_delay"
.endc
.end
