divider that prints a value that is not a number
vsupply supply 0 {vdd}
xdivider supply middle 0 divider

.control
op
echo "middle_voltage = nan"
.endc
.end
