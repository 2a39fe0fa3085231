* drain-source voltage beyond saturation, mV
let m1 = 1000 * (@n.xcore.xpower.xfvf.xm1.nsg13_lv_pmos[vds] - @n.xcore.xpower.xfvf.xm1.nsg13_lv_pmos[vdss])
let sink = 1000 * (@n.xcore.xpower.xfvf.xmsk.nsg13_lv_nmos[vds] - @n.xcore.xpower.xfvf.xmsk.nsg13_lv_nmos[vdss])
let pull_up = 1000 * (@n.xcore.xpower.xfvf.xmbp.nsg13_lv_pmos[vds] - @n.xcore.xpower.xfvf.xmbp.nsg13_lv_pmos[vdss])
let follower = 1000 * (@n.xcore.xpower.xfvf.xmf.nsg13_lv_pmos[vds] - @n.xcore.xpower.xfvf.xmf.nsg13_lv_pmos[vdss])
let follower_sink = 1000 * (@n.xcore.xpower.xfvf.xmfs.nsg13_lv_nmos[vds] - @n.xcore.xpower.xfvf.xmfs.nsg13_lv_nmos[vdss])
let pull_down = 1000 * (@n.xcore.xpower.xfvf.xmfb.nsg13_lv_nmos[vds] - @n.xcore.xpower.xfvf.xmfb.nsg13_lv_nmos[vdss])
let shift_source = 1000 * (@n.xcore.xpower.xfvf.xmsh.nsg13_lv_pmos[vds] - @n.xcore.xpower.xfvf.xmsh.nsg13_lv_pmos[vdss])
let level_follower = 1000 * (@n.xcore.xpower.xfvf.xmls.nsg13_lv_pmos[vds] - @n.xcore.xpower.xfvf.xmls.nsg13_lv_pmos[vdss])
let level_source = 1000 * (@n.xcore.xpower.xfvf.xmlb.nsg13_lv_pmos[vds] - @n.xcore.xpower.xfvf.xmlb.nsg13_lv_pmos[vdss])
let buffer = min(min(min(pull_up, follower), min(follower_sink, pull_down)), min(shift_source, min(level_follower, level_source)))
