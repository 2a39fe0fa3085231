.subckt wavdrop_power vin vpass varray vss vout vg1 pg pg_pass x rep x_ref vref_f shc shc_copy nb rel_n fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7 p1 p1_shift

* pass stage with its replicas, and the array beside it, so that MPr and the shift's slice match MPA
* MPA and the array have supply pins of their own, so that their currents can be read apart
* pg and pg_pass, shc and shc_copy, and p1 and p1_shift are ports apart, so that the pm bench can open the FVF,
* shift and follower loops there. wavdrop_core joins each pair.
xfvf vin vpass vss vout vg1 pg pg_pass x rep shc_copy pw nw nlong nb p1 p1_shift ldo_fvf
xshift vin vss x_ref vref_f shc shc_copy pw nw nlong nb ldo_shift
xarray varray vss vout rel_n fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7 ldo_array
.ends
