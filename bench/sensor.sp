sensor reading with VG1 at its rail
vin vin 0 {vdd}
vpass vin vpass 0

* pass stage with VOUT held and PG set from sources
* VG1 first at its regulating level, then at VIN, as in start-up or dropout; MPA's current stays the same
.param gate=0.32 pass_gate=0.75
vout vout 0 0.8
vgate vg1 0 {gate}
vpg pg_pass 0 {pass_gate}
xbias vin 0 nb pb ldo_bias

* power stage with its shift sink off and the array off
* shift inputs, X_REF at 0.35 VIN as from the divider
vxref x_ref 0 {0.35 * vdd}
vfilter vref_f 0 0.6
xpower vin vpass vin 0 vout vg1 pg pg_pass x rep x_ref vref_f shc 0 nb vin 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 p1 p1 wavdrop_power
xsense vin 0 vout rep rep s nb ldo_isense

.control
op
set supply = "$&v(vin)"
set worst = 0
foreach level 0.85 0.75 0.7
  alterparam pass_gate = $level
  alterparam gate = 0.32
  reset
  op
  set held = "$&v(s)"
  alterparam gate = $supply
  reset
  op
  let error = 100 * abs(v(s) / $held - 1)
  if error gt $worst
    set worst = "$&error"
  end
end
echo "rail_err_pct = $worst"
.endc
.end
