array current at full code into VOUT held at 0.80 V, the power stage alone
* The row runs this deck at VIN 1.08 V, where the array units have the least gate drive.
vin vin 0 {vdd}
varray vin varray 0
vout vout 0 0.8

* power stage alone, full code, release inactive
* MPA is off with its gate at VIN and M1 off with VG1 at VIN. nb at VSS leaves the stage's own bias branches off,
* since the array and its drivers need none. The current is read at VARRAY alone, as MPA's and M1's off currents
* also reach VOUT.
vxref x_ref 0 {0.35 * vdd}
vfilter vref_f 0 0.6
xpower vin vin varray 0 vout vin pg vin x vout x_ref vref_f shc shc 0 vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin p1 p1 wavdrop_power

.control
op
let full_code_ma = i(varray) * 1000
echo "full_code_ma = $&full_code_ma"
.endc
.end
