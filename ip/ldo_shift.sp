.subckt ldo_shift vin vss x_ref vref_f shc shc_copy pw nw nlong nb

* slice of MPA at the set current density
* two of MPA's 4 um fingers; the amplifier holds ds at 0.8 V, MPA's drain voltage, so the slice carries
* 0.8 V/100 kohm = 8 uA, which is 2.0 mA in MPA's 500 fingers
* Bent resistors give their PCell's leg length l; the kit's model takes (b + 1) l + b (2 w / 1.85 + ps).
xmps ds pg_copy vin vin sg13_lv_pmos w=8u l=0.13u ng=2 as=1.84p ad=1.04p ps=13.84u pd=5.04u
xrref1 ds dtap vss rppd w=0.5u l=23.575u b=1 ps=0.3u
xrref2 dtap vss vss rppd w=0.5u l=28.12u b=4 ps=0.3u

* buffer copy at half scale, input at X_REF
* each device is half of its twin in ldo_fvf at the same current density, so pg_copy is what PG would be
* with X at X_REF
xrpu vin pg_copy vss rppd w=0.5u l=28.425u b=1 ps=0.3u
xmsh p1 pw vin vin sg13_lv_pmos w=80u l=4u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u
xrsh1 pg_copy r1 vss rppd w=0.5u l=28.215u b=3 ps=0.3u
xrsh2 r1 p1 vss rppd w=0.5u l=28.215u b=3 ps=0.3u
xmf d x_ref p1 p1 sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmfs d nlong vss vss sg13_lv_nmos w=38.4u l=8u ng=12 as=8.256p ad=7.296p ps=49.96u pd=42.96u
xmfb pg_copy d vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmctl p1 shc_copy c1 vss sg13_lv_nmos w=24u l=3u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xrd1 c1 c2 vss rppd w=2u l=23.955u b=2 ps=0.3u
xrd2 c2 vss vss rppd w=2u l=23.955u b=2 ps=0.3u

* amplifier holding ds at 0.8 V
* The diode sits on the slice's side, so a rising ds lifts shc, which opens both shift sinks and raises the copy's
* output. A quarter bias unit and 200 kohm of degeneration keep the pair's transconductance near 4 uS, and
* ccomp sets the loop's crossover.
* ds is held against the filtered reference and not against VOUT: compared with VOUT, a droop raised shc and
* lifted PG, a positive feedback that outgained the FVF and latched VOUT low.
xmt tail nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xma da dtap sa vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb shc vref_f sb vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xra sa tail vss rhigh w=0.5u l=23.97u b=2 ps=0.3u
xrb sb tail vss rhigh w=0.5u l=23.97u b=2 ps=0.3u
xmla da da vin vin sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlb shc da vin vin sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xccomp shc vss cap_cmim w=40u l=40u
.ends
