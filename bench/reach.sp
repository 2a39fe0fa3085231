pass device reach with X at the sink's edge, VOUT held at 0.62 V
vin vin 0 {vdd}
vpass vin vpass 0

* reference and the power stage alone, code 0
* X is held by a source at the sink's saturation limit plus 50 mV, the lowest level the FVF may take it to
vref vref_source 0 0.6
rref vref_source vref 10k
vout vout 0 0.62
vx x 0 0.3
vgate vg1 0 0
xbias vin 0 nb pb ldo_bias
xdiv vin 0 vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr thr_hi_sel droop_tap ldo_divider
vselect thr_hi_sel 0 {vdd}
xpower vin vpass vin 0 vout vg1 pg pg x rep x_ref vref_f shc shc nb vin 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 p1 p1 wavdrop_power

* shadow of the sink msk, for its saturation voltage
* It reads the extracted power stage's nets, which name x and nw as the schematic does. It has the sink's size,
* and controlled sources copy the sink's drain and gate onto it, so it shows the same vdss and loads nothing.
ecopy_x copy_x 0 x 0 1
ecopy_nw copy_nw 0 xpower.nw 0 1
xshadow_sink copy_x copy_nw 0 0 sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.8u pd=25.64u

.control
op
let edge = @n.xshadow_sink.nsg13_lv_nmos[vdss] + 0.05
set edge = "$&edge"
alter vx dc = $edge
op
let edge_mv = v(x) * 1000
let mpa_ma = i(vpass) * 500 / 501 * 1000
echo "sink_edge_mv = $&edge_mv"
echo "mpa_ma = $&mpa_ma"
.endc
.end
