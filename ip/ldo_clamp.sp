.subckt ldo_clamp vss x vg1

* clamp on VG1 while X is railed
* When MPA cannot carry the load, X falls to VSS and the error amplifier would wind VG1 up to VIN, so that MPA
* stayed fully on for the whole wind-down once the load was carried again. The clamp conducts once VG1 stands
* more than its own Vsg above X and takes the second stage's pull-up, 7 to 18 uA.
* At 10 uA its Vsg is 0.52 V at ff, 125 C, 70 mV above VG1's level there, so that it stays off while X rails for
* the few ns of a load step before the droop path's units arrive. At the other corners it is 0.60 to 0.66 V, and
* VG1 then stops about 0.25 to 0.37 V above its level. One finger of M1 (4 by 0.26 um) sat 60 mV below VG1's
* level at ff, 125 C and would have pulled M1 on against MPA there.
* body on its source, so that the threshold carries no body effect from VG1's level
xmc vss x vg1 vg1 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
