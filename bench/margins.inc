* drain-source voltage beyond saturation, mV
let m1 = 1000 * (@n.xcore.xpower.xfvf.xm1.nsg13_lv_pmos[vds] - @n.xcore.xpower.xfvf.xm1.nsg13_lv_pmos[vdss])
let sink = 1000 * (@n.xcore.xpower.xfvf.xmsk.nsg13_lv_nmos[vds] - @n.xcore.xpower.xfvf.xmsk.nsg13_lv_nmos[vdss])
let follower = 1000 * (@n.xcore.xpower.xfvf.xmf.nsg13_lv_pmos[vds] - @n.xcore.xpower.xfvf.xmf.nsg13_lv_pmos[vdss])
let follower_sink = 1000 * (@n.xcore.xpower.xfvf.xmfs.nsg13_lv_nmos[vds] - @n.xcore.xpower.xfvf.xmfs.nsg13_lv_nmos[vdss])
let pull_down = 1000 * (@n.xcore.xpower.xfvf.xmfb.nsg13_lv_nmos[vds] - @n.xcore.xpower.xfvf.xmfb.nsg13_lv_nmos[vdss])
let shift_source = 1000 * (@n.xcore.xpower.xfvf.xmsh.nsg13_lv_pmos[vds] - @n.xcore.xpower.xfvf.xmsh.nsg13_lv_pmos[vdss])
let shift_sink = 1000 * (@n.xcore.xpower.xfvf.xmctl.nsg13_lv_nmos[vds] - @n.xcore.xpower.xfvf.xmctl.nsg13_lv_nmos[vdss])
let buffer = min(min(follower, follower_sink), min(pull_down, min(shift_source, shift_sink)))
