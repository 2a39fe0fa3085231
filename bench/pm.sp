phase margins of the FVF, error-amplifier and sensor loops, code frozen
vin vin 0 {vdd}
vpass vin vpass 0
vref vref_source 0 0.6
rref vref_source vref 10k
cout vout esr 1n
resr esr 0 0.1
vrelease rel_n 0 {vdd}
.include $ROOT/bench/code.inc

.param iload=0.5m
* load
* The load stops drawing below 0.1 V, as a digital core does. An ideal current source let the operating point
* settle with VOUT pulled below ground, X_REF with it and the shift's copy railed, a state no real load reaches.
bload vout 0 i = {iload} * min(max(v(vout) / 0.1, 0), 1)

* loop openings
* Each loop is opened by a large inductor with a large capacitor injecting the test signal. The opening in use is
* chosen by the parameter loop (1 FVF, 2 error amplifier, 3 sensor, 4 shift replica). The others are closed by 1 mohm and their
* injection capacitors shrunk to 1 aF, so that no opening loads its node when not in use.
.param loop=0
.subckt pm_core vin vpass vss vout vref thr_hi_sel rel_n
+ fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7
xbias vin vss nb pb ldo_bias
xdiv vin vss vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr thr_hi_sel ldo_divider
xea vin vss vref_f fb vg1_ea nb vss ldo_ea
xpower vin vpass vin vss vout vg1 pg pg_pass x rep x_ref vref_f shc shc_copy nb rel_n fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7 wavdrop_power
xsense vin vss vout rep rep_sense s nb ldo_isense

lfvf pg pg_pass 1t
rfvf pg pg_pass {1m + 1t * (loop == 1)}
cfvf pg_pass inject_fvf {1t * (loop == 1) + 1a}
vfvf inject_fvf vss dc 0 ac {loop == 1}

lea vg1_ea vg1 1t
rea vg1_ea vg1 {1m + 1t * (loop == 2)}
cea vg1 inject_ea {1t * (loop == 2) + 1a}
vea inject_ea vss dc 0 ac {loop == 2}

lsense rep rep_sense 1t
rsense rep rep_sense {1m + 1t * (loop == 3)}
csense rep_sense inject_sense {1t * (loop == 3) + 1a}
vsense inject_sense vss dc 0 ac {loop == 3}

lshift shc shc_copy 1t
rshift shc shc_copy {1m + 1t * (loop == 4)}
cshift shc_copy inject_shift {1t * (loop == 4) + 1a}
vshift inject_shift vss dc 0 ac {loop == 4}
.ends

xcore vin vpass 0 vout vref thr_hi_sel rel_n
+ fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7 pm_core

.control
.include $ROOT/bench/search.inc

alterparam loop = 1
reset
ac dec 20 1k 1g
let gain = -v(xcore.pg) / v(xcore.pg_pass)
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
set wr_singlescale
set wr_vecnames
wrdata pm_fvf.txt gain_db gain_phase
.include $ROOT/bench/margin.inc
echo "fvf_pm_deg = $&margin"
echo "fvf_crossover_mhz = $&crossover"

alterparam loop = 2
reset
ac dec 20 1k 1g
let gain = -v(xcore.vg1_ea) / v(xcore.vg1)
.include $ROOT/bench/margin.inc
echo "ea_pm_deg = $&margin"
echo "ea_crossover_mhz = $&crossover"

alterparam loop = 3
reset
ac dec 20 1k 1g
let gain = -v(xcore.rep) / v(xcore.rep_sense)
.include $ROOT/bench/margin.inc
echo "sensor_pm_deg = $&margin"

alterparam loop = 4
reset
ac dec 20 1k 1g
let gain = -v(xcore.shc) / v(xcore.shc_copy)
.include $ROOT/bench/margin.inc
echo "shift_pm_deg = $&margin"
echo "shift_crossover_mhz = $&crossover"
.endc
.end
