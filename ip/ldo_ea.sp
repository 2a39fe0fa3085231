.subckt ldo_ea vin vss inp inn out nb hold

* tail, one bias unit
xmt tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* long channels for offset; the output side sits on inp, so a rising inn lowers out
xmi1 o1 inp tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2 d2 inn tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml1 o1 d2 vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml2 d2 d2 vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage, 15 uA
xmo out o1 vin vin sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms out nb vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* miller compensation
* sets the loop crossover near 0.6 MHz, under a tenth of the FVF crossover at 0.5 mA
xrz o1 cz vss rppd w=1u l=30u
xcc cz out cap_cmim w=70u l=70u

* wire loads
co1 o1 vss 5f
cout out vss 15f
.ends
