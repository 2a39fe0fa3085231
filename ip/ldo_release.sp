.subckt ldo_release vin vss x release_ref nb test_mode rel rel_n hold

* detector on X
* X sits at X_REF whenever MPA carries its set current and about 60 mV above it at 0.5 mA, so a trip at
* release_ref (X_REF plus 0.125 VIN, 135 to 165 mV) keeps the same margin at every corner and lies far below
* X's swing on a release
* the pair is small because xmx's gate loads X, the FVF's internal node
xmt tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmx da x tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr a release_ref tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmla da da vin vin sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlb a da vin vin sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hysteresis
* While ab is low, a mirror of X's branch at 0.8 of its load adds to a, so X must fall 15 to 34 mV below the
* rising trip before the release lets go, and noise on a slowly moving X does not make it chatter. A full copy
* gave 40 mV at fast_hot. That is the limit, which keeps the falling trip 30 mV above X at 0.5 mA (60 mV above
* X_REF) when the rising trip is at its lowest, 130 mV above X_REF.
xmlh ah da vin vin sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmhs a ab ah vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ab falls when X rises above release_ref
xmi1n ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi1p ab a vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* test mask
* rel = not (ab or test_mode)
xmn1 rel ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 rel test_mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 m ab vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 rel test_mode m vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rel_n drives all 24 array drivers
xmn3 rel_n rel vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp3 rel_n rel vin vin sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* hold for the error amplifier, about 1 us after a release asserts
* hold = rel and not late, where late is rel through 1 Mohm and 1.5 pF. A hold without an end kept VG1 at its
* start-up level after VIN's ramp overshot VOUT, and the FVF then held VOUT near 1.04 V at ss, -40 C while the
* release chattered.
xrlate rel late vss rhigh w=0.5u l=368u
xclate late vss cap_cmim w=31u l=31u
xmn4 hold rel_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn5 hold late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp4 h1 rel_n vin vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp5 hold late h1 vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
ca a vss 3f
cab ab vss 2f
crel rel vss 10f
creln rel_n vss 60f
.ends
