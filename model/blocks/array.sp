switch array unit currents and coarse turn-on time, VOUT held

vin vin 0 {vdd}
varray vin varray 0
vout vout 0 0.6

* driver inputs
* Every fine bit and coarse bits 1 to 7 move together. Coarse bit 0 has its own source with the controller's
* 100 ps bridge edge, for the turn-on time.
vfine fine 0 0
vcoarse coarse 0 0
vfirst first 0 pulse(0 {vdd} 2n 100p 100p 1 2)

* power stage with MPA and M1 off and the release input inactive
* The array's current is read at VARRAY alone, as MPA's and M1's off currents also reach VOUT.
vxref x_ref 0 {0.35 * vdd}
vfilter vref_f 0 0.6
xbias vin 0 nb pb ldo_bias
xpower vin vin varray 0 vout vin pg vin x vout x_ref vref_f shc shc nb vin
+ fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine fine
+ first coarse coarse coarse coarse coarse coarse coarse p1 p1 wavdrop_power

.control
* unit means into 0.60 V
op
set high = "$&v(vin)"
let zero = i(varray)
set zero = "$&zero"
alter vfine dc = $high
op
let fine_total = i(varray)
let fine_unit_low = (fine_total - $zero) / 16
set fine_total = "$&fine_total"
set fine_unit_low = "$&fine_unit_low"
alter vcoarse dc = $high
tran 20p 20n
let coarse_unit_low = (i(varray)[length(time) - 1] - $fine_total) / 8
set coarse_unit_low = "$&coarse_unit_low"

* unit means into 0.80 V
alter vout dc = 0.8
alter vfine dc = 0
alter vcoarse dc = 0
op
let zero = i(varray)
set zero = "$&zero"
alter vfine dc = $high
op
let fine_total = i(varray)
let fine_unit_high = (fine_total - $zero) / 16
set fine_total = "$&fine_total"
set fine_unit_high = "$&fine_unit_high"
alter vcoarse dc = $high
tran 20p 20n
let final = i(varray)[length(time) - 1]
let coarse_unit_high = (final - $fine_total) / 8

* turn-on of coarse unit 0, bit edge at half VIN to 63 % of the unit's step
let half = $high / 2
let target = i(varray)[0] + 0.63 * (final - i(varray)[0])
meas tran bit_edge when v(first) = half rise=1
meas tran unit_on when i(varray) = target rise=1
let array_time = unit_on - bit_edge

echo "fine_unit_high = $fine_unit_high"
echo "fine_unit_low = $fine_unit_low"
echo "coarse_unit_high = $&coarse_unit_high"
echo "coarse_unit_low = $coarse_unit_low"
echo "array_time = $&array_time"
.endc
.end
