divider that prints one name with two values
vsupply supply 0 {vdd}
xdivider supply middle 0 divider

.control
op
echo "middle_voltage = 0.9"
echo "middle_voltage = 0.8"
.endc
.end
