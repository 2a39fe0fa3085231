FVF load line with VG1 held at its light-load level, code 0
vin vin 0 {vdd}
vpass vin vpass 0
vref vref_source 0 0.6
rref vref_source vref 10k
vrelease rel_n 0 {vdd}
vselect thr_hi_sel 0 {vdd}

* load
* The level of vload is the load in mA. The load stops drawing below 0.1 V, as in the other decks.
vload level 0 0.5
bload vout 0 i = v(level) * 1m * min(max(v(vout) / 0.1, 0), 1)

* VG1 from the error amplifier until hold is set, then from a source at the level that the amplifier left
.param hold=0 vg1_held=0
xbias vin 0 nb pb ldo_bias
xdiv vin 0 vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr thr_hi_sel droop_tap ldo_divider
xea vin 0 vref_f fb vg1_ea nb 0 ldo_ea
rea vg1_ea vg1 {1m + 1t * hold}
vheld held 0 {vg1_held}
rheld held vg1 {1t - (1t - 1m) * hold}
xpower vin vpass vin 0 vout vg1 pg pg x rep x_ref vref_f shc shc nb rel_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 p1 p1 wavdrop_power
xsense vin 0 vout rep rep s nb ldo_isense

.control
op
let level = v(vg1)
set level = "$&level"
alterparam vg1_held = $level
alterparam hold = 1
reset

* load line
dc vload 0.5 20 0.25
let mpa = i(vpass) * 500 / 501
let light = v(vout)[0]
let droop = light - v(vout)
meas dc fvf_line_droop_1 find droop at = 1
meas dc fvf_line_pass_1 find mpa at = 1
meas dc fvf_line_droop_2 find droop at = 2
meas dc fvf_line_pass_2 find mpa at = 2
meas dc fvf_line_droop_4 find droop at = 4
meas dc fvf_line_pass_4 find mpa at = 4
meas dc fvf_line_droop_7 find droop at = 7
meas dc fvf_line_pass_7 find mpa at = 7
meas dc fvf_line_droop_10 find droop at = 10
meas dc fvf_line_pass_10 find mpa at = 10
meas dc fvf_line_droop_14 find droop at = 14
meas dc fvf_line_pass_14 find mpa at = 14
meas dc fvf_line_droop_17 find droop at = 17
meas dc fvf_line_pass_17 find mpa at = 17
meas dc fvf_line_droop_20 find droop at = 20
meas dc fvf_line_pass_20 find mpa at = 20
.endc
.end
