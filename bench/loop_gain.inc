* loop gain by double injection at the opening chosen with loop
* The opening is a series voltage source from the driving side to the loaded side, with a shunt current source
* into the loaded side. Neither side is cut off, so every device and wire stays on both sides. The voltage and
* current return ratios of the two runs combine into the loop gain, exactly for any impedance at the opening.
* The deck sets opening (the series source), driver and load (its two nodes) and sweep_start and sweep_stop.
alterparam inject = 1
reset
ac dec 20 $sweep_start $sweep_stop
let voltage_ratio = -v($driver) / v($load)
set voltage_plot = "$curplot"

alterparam inject = 2
reset
ac dec 20 $sweep_start $sweep_stop
let driver_current = -i($opening)
let current_ratio = -driver_current / (driver_current + 1)
let voltage_ratio = {$voltage_plot}.voltage_ratio
let gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
alterparam inject = 0
