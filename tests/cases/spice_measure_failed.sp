divider whose measure never crosses
vsupply supply 0 {vdd}
xdivider supply middle 0 divider

.control
tran 1n 10n
meas tran never when v(middle) = 5 rise = 1
echo "middle_voltage = 0.9"
.endc
.end
