FVF, error-amplifier and sensor loops with MPA carrying the load, code 0
vin vin 0 {vdd}
vpass vin vpass 0
vref vref_source 0 0.6
rref vref_source vref 10k
cout vout esr 1n
resr esr 0 0.1
vrelease rel_n 0 {vdd}
vselect thr_hi_sel 0 {vdd}

.param iload=0.5m
* load
* The load stops drawing below 0.1 V, as a digital core does, so that no operating point has VOUT below ground.
bload vout 0 i = {iload} * min(max(v(vout) / 0.1, 0), 1)

* loop openings, as in the phase-margin bench
* Each loop is opened by double injection (bench/loop_gain.inc), a series voltage source from the driving side
* to the loaded side and a shunt current source into the loaded side, so both sides keep every device and wire.
* loop chooses the opening (1 FVF, 2 error amplifier, 3 sensor, 4 shift replica) and inject the run. The sources
* of the other openings stay in place at zero.
* The margins are measured under names of their own rather than through bench/margin.inc, because each
* measure prints its result and the block runs take every printed name once.
.param loop=0
.param inject=0
.subckt loops_core vin vpass vss vout vref thr_hi_sel rel_n
xbias vin vss nb pb ldo_bias
xdiv vin vss vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr thr_hi_sel droop_tap ldo_divider
xea vin vss vref_f fb vg1_ea nb vss ldo_ea
xpower vin vpass vin vss vout vg1 pg pg_pass x rep x_ref vref_f shc shc_copy nb rel_n
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss p1 p1 wavdrop_power
xsense vin vss vout rep rep_sense s nb ldo_isense

vfvf pg_pass pg dc 0 ac {(loop == 1) * (inject == 1)}
ifvf vss pg_pass dc 0 ac {(loop == 1) * (inject == 2)}

vea vg1 vg1_ea dc 0 ac {(loop == 2) * (inject == 1)}
iea vss vg1 dc 0 ac {(loop == 2) * (inject == 2)}

vsense rep_sense rep dc 0 ac {(loop == 3) * (inject == 1)}
isense vss rep_sense dc 0 ac {(loop == 3) * (inject == 2)}

vshift shc_copy shc dc 0 ac {(loop == 4) * (inject == 1)}
ishift vss shc_copy dc 0 ac {(loop == 4) * (inject == 2)}
.ends

xcore vin vpass 0 vout vref thr_hi_sel rel_n loops_core

* shadow of the sink msk, for its saturation voltage, as in the reach bench
ecopy_x copy_x 0 xcore.x 0 1
ecopy_nw copy_nw 0 xcore.xpower.nw 0 1
xshadow_sink copy_x copy_nw 0 0 sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.8u pd=25.64u

.control
set sweep_stop = 1g

* light load, loops closed
op
let vout_light = v(vout)
set vout_light = "$&vout_light"
let pass_light = i(vpass) * 500 / 501
set pass_light = "$&pass_light"
let vg1_light = v(xcore.vg1)
set vg1_light = "$&vg1_light"

* FVF loop at 0.5 mA
set sweep_start = 1k
alterparam loop = 1
set opening = v.xcore.vfvf
set driver = xcore.pg
set load = xcore.pg_pass
.include $ROOT/bench/loop_gain.inc
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
meas ac fvf_light_hz when magnitude = 0 fall = 1
meas ac fvf_light_phase find phase at = fvf_light_hz
let margin = 180 + fvf_light_phase
set fvf_crossover_light = "$&fvf_light_hz"
set fvf_margin_light = "$&margin"

* error-amplifier loop at 0.5 mA, from 1 Hz for its DC gain
set sweep_start = 1
alterparam loop = 2
set opening = v.xcore.vea
set driver = xcore.vg1_ea
set load = xcore.vg1
.include $ROOT/bench/loop_gain.inc
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
meas ac ea_hz when magnitude = 0 fall = 1
meas ac ea_phase find phase at = ea_hz
let margin = 180 + ea_phase
let dc_gain = magnitude[0]
set ea_crossover = "$&ea_hz"
set ea_margin = "$&margin"
set ea_gain_db = "$&dc_gain"

* sensor loop at 0.5 mA
set sweep_start = 1k
alterparam loop = 3
set opening = v.xcore.vsense
set driver = xcore.rep
set load = xcore.rep_sense
.include $ROOT/bench/loop_gain.inc
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
meas ac sense_hz when magnitude = 0 fall = 1
set sense_crossover = "$&sense_hz"

* heavy load, MPA alone
* Where MPA cannot carry 20 mA with X above the sink's saturation limit plus 50 mV, X sits on the sink, the FVF
* loop has no gain and no crossover, and VOUT is held by the error amplifier alone. The load then steps down
* by 0.5 mA until X is back in range, and fvf_heavy_load tells which load the heavy figures are at.
set heavy_load = 20m
set searching = 1
alterparam loop = 0
repeat 39
  if $searching
    alterparam iload = $heavy_load
    reset
    op
    let edge = @n.xshadow_sink.nsg13_lv_nmos[vdss] + 0.05
    if v(xcore.x) ge edge
      set searching = 0
    else
      let load = $heavy_load - 0.5m
      set heavy_load = "$&load"
    end
  end
end
if $searching
  echo "Error: X stays on the sink down to 0.5 mA"
end

* FVF loop at the heavy load
alterparam loop = 1
set opening = v.xcore.vfvf
set driver = xcore.pg
set load = xcore.pg_pass
.include $ROOT/bench/loop_gain.inc
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
meas ac fvf_heavy_hz when magnitude = 0 fall = 1
meas ac fvf_heavy_phase find phase at = fvf_heavy_hz
let margin = 180 + fvf_heavy_phase

echo "vout_light = $vout_light"
echo "pass_light = $pass_light"
echo "vg1_light = $vg1_light"
echo "fvf_crossover_light = $fvf_crossover_light"
echo "fvf_margin_light = $fvf_margin_light"
echo "fvf_heavy_load = $heavy_load"
echo "fvf_crossover_heavy = $&fvf_heavy_hz"
echo "fvf_margin_heavy = $&margin"
echo "ea_crossover = $ea_crossover"
echo "ea_margin = $ea_margin"
echo "ea_gain_db = $ea_gain_db"
echo "sense_crossover = $sense_crossover"
.endc
.end
