.subckt ldo_array_unit vin vout g

* one fine unit
* 96 units give 24 mA at ss, 125 C, VIN 1.08 V into 0.80 V, the weaker slow corner. One unit stays at 0.92 mA at ff, -40 C, 1.32 V, inside the 1.5 mA dead zone.
xm vout g vin vin sg13_lv_pmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.6p ps=4.86u pd=4.18u  $ about 7 fF of gate with its overlap
.ends

.subckt ldo_array_coarse vin vout g

* ten fine units, each its own instance
xu0 vin vout g ldo_array_unit
xu1 vin vout g ldo_array_unit
xu2 vin vout g ldo_array_unit
xu3 vin vout g ldo_array_unit
xu4 vin vout g ldo_array_unit
xu5 vin vout g ldo_array_unit
xu6 vin vout g ldo_array_unit
xu7 vin vout g ldo_array_unit
xu8 vin vout g ldo_array_unit
xu9 vin vout g ldo_array_unit
.ends

.subckt ldo_array_driver_fine vin vss on rel_n g

* nand of on and rel_n, so a release turns the unit off without the controller
xmn1 g on n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 n1 rel_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 g on vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pulls about 10 fF, one unit gate and its route
xmp2 g rel_n vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

.subckt ldo_array_driver_coarse vin vss on rel_n g

* the same nand, with pull-ups strong enough that coarse units turn off first
* A coarse gate carries ten unit gates and a longer route, about 9 times the fine load, so its pull-ups are 16 times wider.
xmn1 g on n1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmn2 n1 rel_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp1 g on vin vin sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=12.08u pd=8.68u
xmp2 g rel_n vin vin sg13_lv_pmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=12.08u pd=8.68u
.ends

.subckt ldo_array vin vss vout rel_n fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7

* fine units and drivers
xdf0 vin vss fine_on0 rel_n gf0 ldo_array_driver_fine
xuf0 vin vout gf0 ldo_array_unit
xdf1 vin vss fine_on1 rel_n gf1 ldo_array_driver_fine
xuf1 vin vout gf1 ldo_array_unit
xdf2 vin vss fine_on2 rel_n gf2 ldo_array_driver_fine
xuf2 vin vout gf2 ldo_array_unit
xdf3 vin vss fine_on3 rel_n gf3 ldo_array_driver_fine
xuf3 vin vout gf3 ldo_array_unit
xdf4 vin vss fine_on4 rel_n gf4 ldo_array_driver_fine
xuf4 vin vout gf4 ldo_array_unit
xdf5 vin vss fine_on5 rel_n gf5 ldo_array_driver_fine
xuf5 vin vout gf5 ldo_array_unit
xdf6 vin vss fine_on6 rel_n gf6 ldo_array_driver_fine
xuf6 vin vout gf6 ldo_array_unit
xdf7 vin vss fine_on7 rel_n gf7 ldo_array_driver_fine
xuf7 vin vout gf7 ldo_array_unit
xdf8 vin vss fine_on8 rel_n gf8 ldo_array_driver_fine
xuf8 vin vout gf8 ldo_array_unit
xdf9 vin vss fine_on9 rel_n gf9 ldo_array_driver_fine
xuf9 vin vout gf9 ldo_array_unit
xdf10 vin vss fine_on10 rel_n gf10 ldo_array_driver_fine
xuf10 vin vout gf10 ldo_array_unit
xdf11 vin vss fine_on11 rel_n gf11 ldo_array_driver_fine
xuf11 vin vout gf11 ldo_array_unit
xdf12 vin vss fine_on12 rel_n gf12 ldo_array_driver_fine
xuf12 vin vout gf12 ldo_array_unit
xdf13 vin vss fine_on13 rel_n gf13 ldo_array_driver_fine
xuf13 vin vout gf13 ldo_array_unit
xdf14 vin vss fine_on14 rel_n gf14 ldo_array_driver_fine
xuf14 vin vout gf14 ldo_array_unit
xdf15 vin vss fine_on15 rel_n gf15 ldo_array_driver_fine
xuf15 vin vout gf15 ldo_array_unit

* coarse units and drivers
xdc0 vin vss coarse_on0 rel_n gc0 ldo_array_driver_coarse
xuc0 vin vout gc0 ldo_array_coarse
xdc1 vin vss coarse_on1 rel_n gc1 ldo_array_driver_coarse
xuc1 vin vout gc1 ldo_array_coarse
xdc2 vin vss coarse_on2 rel_n gc2 ldo_array_driver_coarse
xuc2 vin vout gc2 ldo_array_coarse
xdc3 vin vss coarse_on3 rel_n gc3 ldo_array_driver_coarse
xuc3 vin vout gc3 ldo_array_coarse
xdc4 vin vss coarse_on4 rel_n gc4 ldo_array_driver_coarse
xuc4 vin vout gc4 ldo_array_coarse
xdc5 vin vss coarse_on5 rel_n gc5 ldo_array_driver_coarse
xuc5 vin vout gc5 ldo_array_coarse
xdc6 vin vss coarse_on6 rel_n gc6 ldo_array_driver_coarse
xuc6 vin vout gc6 ldo_array_coarse
xdc7 vin vss coarse_on7 rel_n gc7 ldo_array_driver_coarse
xuc7 vin vout gc7 ldo_array_coarse
.ends
