divider from vdd with a load through a nested include
vsupply supply 0 {vdd}
xdivider supply middle 0 divider
.include $ROOT/tests/cases/spice_load.inc

.control
op
let middle_voltage = v(middle)
let supply_current = -i(vsupply)
echo "middle_voltage = $&middle_voltage"
echo "supply_current = $&supply_current"
.endc
.end
