.subckt ldo_divider vin vss vout vref vref_f tap_lo fb tap_hi thr thr_hi_sel

* string, 200 kohm from VOUT
* taps as fractions of VOUT: lo 0.8, fb 0.75, hi 0.7059, thr_hi 0.4375, thr_lo 0.1591
xr1 vout tap_lo vss rppd w=0.5u l=76.9u
xr2 tap_lo fb vss rppd w=0.5u l=19.2u
xr3 fb tap_hi vss rppd w=0.5u l=16.96u
xr4 tap_hi thr_hi vss rppd w=0.5u l=103.2u
xr5 thr_hi thr_lo vss rppd w=0.5u l=107.1u
xr6 thr_lo vss vss rppd w=0.5u l=61.2u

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
