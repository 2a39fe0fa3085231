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
xdiv vin 0 vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr thr_hi_sel ldo_divider
vselect thr_hi_sel 0 {vdd}
xpower vin vpass vin 0 vout vg1 pg x rep x_ref vref_f nb vin 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wavdrop_power

.control
op
let edge = @n.xpower.xfvf.xmsk.nsg13_lv_nmos[vdss] + 0.05
set edge = "$&edge"
alter vx dc = $edge
op
let edge_mv = v(x) * 1000
let mpa_ma = i(vpass) * 500 / 501 * 1000
echo "sink_edge_mv = $&edge_mv"
echo "mpa_ma = $&mpa_ma"
.endc
.end
