phase margins of the FVF, error-amplifier and sensor loops, code frozen
vin vin 0 {vdd}
vpass vin vpass 0
varray vin varray 0
vref vref_source 0 0.6
rref vref_source vref 10k
cout vout esr 1n
resr esr 0 0.1
.include $ROOT/bench/code.inc

.param iload=0.5m
* load
* The load stops drawing below 0.1 V, as a digital core does. An ideal current source let the operating point
* settle with VOUT pulled below ground, X_REF with it and the shift's copy railed, a state no real load reaches.
bload vout 0 i = {iload} * min(max(v(vout) / 0.1, 0), 1)
vsearch_load search_load 0 {iload}  $ the load as a node voltage, for the code search

* loop openings
* Each loop is opened by double injection (bench/loop_gain.inc): a series voltage source from the driving side to
* the loaded side and a shunt current source into the loaded side, so that both sides keep every device and wire.
* loop chooses the opening (1 FVF, 2 error amplifier, 3 sensor, 4 shift replica, 5 the buffer's super source
* follower, at its source p1) and inject the run. The sources of the other openings stay in place at zero.
.param loop=0
.param inject=0

* clock held low and test pin high, through their source impedance
rclk clk_source clk_pin 200
rtest test_source test_mode 1k

* pm_core is wavdrop_core with the five pairs of nodes apart, so that each loop can be opened between them. Every
* other block of the core stays on the FVF's nodes, where their gates load X, VG1 and VOUT's taps.
.subckt pm_core vin vpass varray vss vout vref clk_pin clk rel test_mode cmp_hi cmp_lo cmp_i thr_hi_sel
+ fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7
+ freeze force droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7

* bias and reference
xbias vin vss nb pb ldo_bias
xdiv vin vss vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr thr_hi_sel droop_tap ldo_divider

* loops
xea vin vss vref_f fb vg1_ea nb hold ldo_ea
xclamp vss x vg1 ldo_clamp
xpower vin vpass varray vss vout vg1 pg pg_pass x rep x_ref vref_f shc shc_copy nb rel_n fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ drive_on0 drive_on1 drive_on2 drive_on3 drive_on4 drive_on5 drive_on6 drive_on7 p1 p1_shift wavdrop_power
xsense vin vss vout rep rep_sense s nb ldo_isense
xrelease vin vss x release_ref nb test_mode rel rel_n hold ldo_release

* clock and comparators
xclk vin vss clk_pin clk clkb ldo_clk
xcmphi vin vss clk tap_hi vref_f cmp_hi ldo_cmp_n
xcmplo vin vss clk vref_f tap_lo cmp_lo ldo_cmp_n
xcmpi vin vss clk clkb s thr cmp_i ldo_cmp_p

* droop path
xdroop vin vss droop_tap vref_f nb clk rel freeze force test_mode
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7
+ droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7
+ drive_on0 drive_on1 drive_on2 drive_on3 drive_on4 drive_on5 drive_on6 drive_on7 ldo_droop

* openings
vfvf pg_pass pg dc 0 ac {(loop == 1) * (inject == 1)}
ifvf vss pg_pass dc 0 ac {(loop == 1) * (inject == 2)}

vea vg1 vg1_ea dc 0 ac {(loop == 2) * (inject == 1)}
iea vss vg1 dc 0 ac {(loop == 2) * (inject == 2)}

vsense rep_sense rep dc 0 ac {(loop == 3) * (inject == 1)}
isense vss rep_sense dc 0 ac {(loop == 3) * (inject == 2)}

vshift shc_copy shc dc 0 ac {(loop == 4) * (inject == 1)}
ishift vss shc_copy dc 0 ac {(loop == 4) * (inject == 2)}

vbuffer p1 p1_shift dc 0 ac {(loop == 5) * (inject == 1)}
ibuffer vss p1 dc 0 ac {(loop == 5) * (inject == 2)}
.ends

* controller outputs held low
vfreeze freeze 0 0
vforce force 0 0

xcore vin vpass varray 0 vout vref clk_pin clk rel test_mode cmp_hi cmp_lo cmp_i thr_hi_sel
+ fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7
+ freeze force droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7 pm_core

.control
.include $ROOT/bench/search.inc

set sweep_start = 1k
set sweep_stop = 1g

alterparam loop = 1
set opening = v.xcore.vfvf
set driver = xcore.pg
set load = xcore.pg_pass
.include $ROOT/bench/loop_gain.inc
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
set wr_singlescale
set wr_vecnames
wrdata pm_fvf.txt gain_db gain_phase
.include $ROOT/bench/margin.inc
echo "fvf_pm_deg = $&margin"
echo "fvf_crossover_mhz = $&crossover"

alterparam loop = 2
set opening = v.xcore.vea
set driver = xcore.vg1_ea
set load = xcore.vg1
.include $ROOT/bench/loop_gain.inc
.include $ROOT/bench/margin.inc
echo "ea_pm_deg = $&margin"
echo "ea_crossover_mhz = $&crossover"

alterparam loop = 3
set opening = v.xcore.vsense
set driver = xcore.rep
set load = xcore.rep_sense
.include $ROOT/bench/loop_gain.inc
.include $ROOT/bench/margin.inc
echo "sensor_pm_deg = $&margin"

alterparam loop = 4
set opening = v.xcore.vshift
set driver = xcore.shc
set load = xcore.shc_copy
.include $ROOT/bench/loop_gain.inc
.include $ROOT/bench/margin.inc
echo "shift_pm_deg = $&margin"
echo "shift_crossover_mhz = $&crossover"

alterparam loop = 5
set opening = v.xcore.vbuffer
set driver = xcore.p1_shift
set load = xcore.p1
.include $ROOT/bench/loop_gain.inc
* At slow_hot and 20 mA the follower's return ratio peaks at -0.6 dB and never reaches unity. By the small-gain
* theorem that loop cannot ring, so its margin is printed as 180 degrees, with the peak beside it.
let buffer_peak_db = vecmax(db(gain))
echo "buffer_peak_db = $&buffer_peak_db"
if buffer_peak_db gt 0
.include $ROOT/bench/margin.inc
else
  let margin = 180
  let crossover = 0
end
echo "buffer_pm_deg = $&margin"
echo "buffer_crossover_mhz = $&crossover"
.endc
.end
