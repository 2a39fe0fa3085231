.subckt ldo_ea vin vss inp inn out nb hold

* tail, one bias unit
xmt tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* 16 um2 a device, because the pair's offset is most of VOUT's error under mismatch (7.6 mV sigma at 2 um2);
* the output side sits on inp, so a rising inn lowers out
xmi1 o1 inp tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmi2 d2 inn tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml1 o1 d2 vin vin sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml2 d2 d2 vin vin sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold
* While hold is high, g2 is cut from the first stage and keeps its charge on the Miller capacitor, so the second
* stage holds out with no input current. Meanwhile o1 is shorted to the mirror's diode and stays within about
* 60 mV of g2, which keeps the open switch's leakage small and leaves no kick when it closes.
xmhn hold_n hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhp hold_n hold vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn o1 hold_n g2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp o1 hold g2 vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn o1 hold d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcp o1 hold_n d2 vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, 15 uA
xmo out g2 vin vin sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms out nb vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* miller compensation
* sets the loop crossover near 0.6 MHz, under a tenth of the FVF crossover at 0.5 mA
xrz g2 cz vss rppd w=1u l=30u
xcc cz out cap_cmim w=70u l=70u

* wire loads
co1 o1 vss 5f
cg2 g2 vss 5f
cout out vss 15f
.ends
