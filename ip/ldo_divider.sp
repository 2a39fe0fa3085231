.subckt ldo_divider vin vss vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr thr_hi_sel droop_tap

* string, 200 kohm from VOUT
* taps as fractions of VOUT: droop 0.8054, lo 0.8, fb 0.75, hi 0.7059, thr_hi 0.4375, thr_lo 0.1591
* the droop tap's split adds two heads of about 70 ohm, which the two parts give back in length
xr1a vout droop_tap vss rppd w=0.5u l=74.88u
xr1b droop_tap tap_lo vss rppd w=0.5u l=1.75u
xcr1 vout droop_tap cap_cmim w=15.7u l=15.7u  $ 370 fF, 4.1 times the comparator gates on droop_tap and tap_lo, so the taps follow a droop at once
xr2 tap_lo fb vss rppd w=0.5u l=19.2u
xr3 fb tap_hi vss rppd w=0.5u l=16.96u
xr4 tap_hi thr_hi vss rppd w=0.5u l=103.2u
xr5 thr_hi thr_lo vss rppd w=0.5u l=107.1u
xr6 thr_lo vss vss rppd w=0.5u l=61.2u

* feedback tap held by capacitors in the string's ratio
* The threshold multiplexer moves thr by 0.22 V at every other clock edge, and its charge kicked fb by 10 to 15 mV
* through the string. The error amplifier, crossing near 3 MHz, passed that to VOUT as 5.5 mV of ripple at
* 10 MHz at tt. 3 pF from VOUT and 1 pF to VSS divide as the string does, 0.75, so the loop sees no new pole.
xcfbt vout fb cap_cmim w=45u l=45u
xcfbb fb vss cap_cmim w=26u l=26u

* X_REF and the release threshold, 600 kohm from VIN
* taps as fractions of VIN: release_ref 0.475, x_ref 0.35
* X_REF comes from VIN and not from VOUT. Taken from VOUT, it fell with VOUT at start-up, the shift's copy then held
* PG near its set-current level, and with 20 mA of load VOUT stayed near 30 mV.
xrv1 vin release_ref vss rhigh w=0.5u l=115.8u
xrv2 release_ref x_ref vss rhigh w=0.5u l=27.6u
xrv3 x_ref vss vss rhigh w=0.5u l=77.2u

* reference filter for the error amplifier and the window comparators
xrf vref vref_f vss rppd w=0.5u l=96u
xcf vref_f vss cap_cmim w=30u l=30u

* threshold select
* transmission gates, so thr settles within half a clock whichever tap is chosen
xmi1 sel_n thr_hi_sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi2 sel_n thr_hi_sel vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmh1 thr_hi thr_hi_sel thr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh2 thr_hi sel_n thr vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml1 thr_lo sel_n thr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml2 thr_lo thr_hi_sel thr vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
ctl tap_lo vss 10f
cth tap_hi vss 10f
cthr thr vss 15f
.ends
