.subckt ldo_release vin vss x pb test_mode rel rel_n

* detector on X
* against one bias unit, the degenerated device trips with X near 0.62 V, between X's highest DC level
* (0.57 V at 1.32 V and 0.5 mA) and M1's saturation limit (0.63 V there)
xmd a x sd vss sg13_lv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrd sd vss vss rppd w=1u l=215u
xmp a pb vin vin sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* test mask
* rel = not (a or test_mode)
xmn1 rel a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 rel test_mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 m a vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 rel test_mode m vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rel_n drives all 24 array drivers
xmn3 rel_n rel vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp3 rel_n rel vin vin sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* wire loads
ca a vss 3f
crel rel vss 10f
creln rel_n vss 60f
.ends
