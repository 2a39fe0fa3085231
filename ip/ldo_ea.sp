.subckt ldo_ea vin vss inp inn out nb hold

* tail, one bias unit
xmt tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos bias, 1.25 uA
* bc lies 0.19 V (150 kohm) below bp, so the folding sources keep 70 mV beyond saturation at ff, 125 C and the
* bias sink 55 mV at ss, 125 C, both at VIN 1.08 V
xmb bc nb vss vss sg13_lv_nmos w=1u l=4.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb bp bc vss rhigh w=0.5u l=51u
xmbd bp bp vin vin sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* 16 um2 a device, because the pair's offset is most of VOUT's error under mismatch (7.6 mV sigma at 2 um2);
* the output side sits on inp, so a rising inn lowers out
xmi1 f1 inp tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmi2 f2 inn tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* folded first stage
* The pair folds into cascodes over an nmos mirror, so that o1 sits one nmos Vgs above VSS and not one pmos Vsg
* below VIN. The sources carry three bias units each and leave 1.25 uA in each cascode. The sources' bias
* follows VIN through its diode, so their current and the first stage's output do not.
xms1 f1 bp vin vin sg13_lv_pmos w=12u l=4u ng=3 as=3.12p ad=3.12p ps=17.08u pd=17.08u
xms2 f2 bp vin vin sg13_lv_pmos w=12u l=4u ng=3 as=3.12p ad=3.12p ps=17.08u pd=17.08u
xmc1 o1 bc f1 vin sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc2 dn bc f2 vin sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 o1 dn vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 8 um2, long, for the mirror's matching
xmn2 dn dn vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold
* While hold is high, g2 is cut from the first stage and keeps its charge on the Miller capacitor, so the second
* stage holds out with no input current. Meanwhile o1 is shorted to the mirror's diode, which the second stage
* matches in current density, so o1 stays within about 20 mV of g2, the open switch leaks little and closing it
* leaves no kick.
xmhn hold_n hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhp hold_n hold vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn o1 hold_n g2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp o1 hold g2 vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn o1 hold dn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcp o1 hold_n dn vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, 10 uA
* An nmos common source with its Miller capacitor to g2, so that above the crossover out is held to VSS. The
* pmos second stage from VIN that it replaces let VG1 follow VIN, which set PSR at 16 dB at 100 kHz.
xmo out g2 vss vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ eight times the mirror's density
xml out bp vin vin sg13_lv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* miller compensation
* 1.6 pF puts the crossover at 2 to 3.7 MHz, which holds PSR at 100 kHz near 31 dB at ss, 125 C, where the
* array's own path dominates. 15.6 kohm puts the zero near 6 MHz and keeps 62 degrees at ff, 125 C
* and 0.5 mA. A larger resistor raised the amplifier's gain at the FVF crossover and took the FVF's margin at
* 0.5 mA below 50 degrees.
xrz g2 cz vss rppd w=1u l=60u
xcc cz out cap_cmim w=33u l=33u

* output capacitor
* 1 pF holds VG1, M1's gate, still at the FVF crossover, which the second stage's output alone does not. It
* took the FVF's margin with the pass gate loaded from 27 to 53 degrees at 20 mA, typical.
xcg out vss cap_cmim w=26u l=26u

* wire loads
co1 o1 vss 5f
cg2 g2 vss 5f
cout out vss 15f
.ends
