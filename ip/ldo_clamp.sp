.subckt ldo_clamp vss x vg1

* clamp on VG1 while X is railed
* When MPA cannot carry the load, X falls to VSS and the error amplifier would wind VG1 up to VIN, so that MPA
* stayed fully on for the whole wind-down once the load was carried again. The clamp conducts once VG1 stands
* more than its own Vsg above X, takes the second stage's pull-up (7 to 18 uA) and holds VG1 within about one
* Vsg of M1 above X. It is one finger of M1 at M1's current density, so its threshold follows M1's Vsg over the
* corners, and it stays off while X is near X_REF or at the sink's edge.
* body on its source, so that the threshold carries no body effect from VG1's level
xmc vss x vg1 vg1 sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
