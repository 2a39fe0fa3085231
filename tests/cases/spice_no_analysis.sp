divider with no analysis
vsupply supply 0 {vdd}
xdivider supply middle 0 divider

.control
echo "middle_voltage = 0.9"
.endc
.end
