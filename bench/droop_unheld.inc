* droop latches on at the end of the run whose units the code does not hold
* A latch lets go only once its own code bit is on, so a latch above a unit that the code dropped stays on. The
* level is half the lowest VIN, and a missing vector stops the count.
let unheld_last = length(time) - 1
let droop_unheld = 0
let droop_unheld = droop_unheld + (v(droop_on0)[unheld_last] gt 0.54) * (v(coarse_on0)[unheld_last] lt 0.54)
let droop_unheld = droop_unheld + (v(droop_on1)[unheld_last] gt 0.54) * (v(coarse_on1)[unheld_last] lt 0.54)
let droop_unheld = droop_unheld + (v(droop_on2)[unheld_last] gt 0.54) * (v(coarse_on2)[unheld_last] lt 0.54)
let droop_unheld = droop_unheld + (v(droop_on3)[unheld_last] gt 0.54) * (v(coarse_on3)[unheld_last] lt 0.54)
let droop_unheld = droop_unheld + (v(droop_on4)[unheld_last] gt 0.54) * (v(coarse_on4)[unheld_last] lt 0.54)
let droop_unheld = droop_unheld + (v(droop_on5)[unheld_last] gt 0.54) * (v(coarse_on5)[unheld_last] lt 0.54)
let droop_unheld = droop_unheld + (v(droop_on6)[unheld_last] gt 0.54) * (v(coarse_on6)[unheld_last] lt 0.54)
let droop_unheld = droop_unheld + (v(droop_on7)[unheld_last] gt 0.54) * (v(coarse_on7)[unheld_last] lt 0.54)
echo "droop_unheld = $&droop_unheld"
