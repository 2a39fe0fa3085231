* drain-source voltage beyond saturation, mV, from the shadows
let m1 = 1000 * (@n.xshadow_m1.nsg13_lv_pmos[vds] - @n.xshadow_m1.nsg13_lv_pmos[vdss])
let sink = 1000 * (@n.xshadow_sink.nsg13_lv_nmos[vds] - @n.xshadow_sink.nsg13_lv_nmos[vdss])
let follower = 1000 * (@n.xshadow_follower.nsg13_lv_pmos[vds] - @n.xshadow_follower.nsg13_lv_pmos[vdss])
let follower_sink = 1000 * (@n.xshadow_follower_sink.nsg13_lv_nmos[vds] - @n.xshadow_follower_sink.nsg13_lv_nmos[vdss])
let pull_down = 1000 * (@n.xshadow_pull_down.nsg13_lv_nmos[vds] - @n.xshadow_pull_down.nsg13_lv_nmos[vdss])
let shift_source = 1000 * (@n.xshadow_shift_source.nsg13_lv_pmos[vds] - @n.xshadow_shift_source.nsg13_lv_pmos[vdss])
let shift_sink = 1000 * (@n.xshadow_shift_sink.nsg13_lv_nmos[vds] - @n.xshadow_shift_sink.nsg13_lv_nmos[vdss])
let buffer = min(min(follower, follower_sink), min(pull_down, min(shift_source, shift_sink)))
