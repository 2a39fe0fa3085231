divider with a device line that names no model
vsupply supply 0 {vdd}
xdivider supply middle 0 divider
q1 supply middle

.control
op
echo "middle_voltage = $&v(middle)"
.endc
.end
