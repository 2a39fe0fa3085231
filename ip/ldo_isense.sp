.subckt ldo_isense vin vss vout rep rep_sense s nb

* loop holding the replica drain at VOUT
* NMOS pair at 0.8 V; the output side sits on rep, so a rising rep lowers o and opens mc
xmt tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmia da vout tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib o rep_sense tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmla da da vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlb o da vin vin sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dominant pole at o
* rep is the source of mc and so a low-impedance node, which leaves o the only slow one
xcc o vss cap_cmim w=20u l=20u

* level shift
* lets o sit near 0.75 V, where the pair keeps its gain, while the gate of mc sits a Vgs lower
xmsf vin o og vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmss og nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* follower passing the replica current to S
* in its own well, so rep sees 1/gm and not a cascode's output resistance
xmc s og rep rep sg13_lv_pmos w=20u l=0.26u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* sense resistor
* 63.6 kohm puts S at 0.35 V for 2.75 mA in MPA
xrs s vss vss rppd w=1u l=244.8u

* wire loads
cs s vss 15f
crep rep vss 10f
.ends
