.subckt ldo_fvf vin vpass vss vout vg1 pg pg_pass x rep shc pw nw nlong nb p1 p1_shift

* pass device MPA
* 500 fingers of 4 um; 24 mA into VOUT 0.62 V at ss, 125 C, VIN 1.08 V with X at the sink's edge
xmpa vout pg_pass vpass vpass sg13_lv_pmos w=2000u l=0.13u ng=500 as=381.2p ad=380p ps=2199u pd=2190u

* replica MPr, one finger of MPA's kind, N = 500
xmpr rep pg_pass vpass vpass sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-gate M1
* 20 uA of sink and up to 150 uA through the damping resistor; wide and in weak inversion, so its saturation
* voltage leaves X room under VOUT at VIN 1.32 V
xm1 x vg1 vout vout sg13_lv_pmos w=64u l=0.26u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* low-density biases
* pw and nw carry an eighth of pb's and nb's current density, so the sources that mirror them stay saturated
* within 0.15 to 0.2 V of their rail at both ends of the temperature range
xmwd pw pw vin vin sg13_lv_pmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmwn pw nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd nw nw vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmnp nw pw vin vin sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* nlong biases the follower's sinks, whose 8 um length would mirror 2.2 times the current at ss, -40 C from
* nw's 2 um diode
xmnl nlong nlong vss vss sg13_lv_nmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u  $ mfs mirrors it four times; 11 uA in mf, not 8, keeps the FVF's margin at ss, -40 C above 50 degrees
xmnq nlong pw vin vin sg13_lv_pmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* sink at X, 7.5 uA
* with X at X_REF less 0.22 V MPA still carries 24 mA at ss, 125 C, so the sink must stay saturated down to 0.18 V
xmsk x nw vss vss sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.8u pd=25.64u

* damping at X
* 5.6 kohm carries most of M1's bias, 75 uA with X at X_REF, and holds the gain into X near 15. At 6.7 kohm the
* FVF kept only 49 degrees at ss, -40 C with the code parked at 20 mA.
* A resistor to VSS and not an RC: a capacitor-coupled damper clamped X's swing and tripled the undershoot.
* Bent resistors give their PCell's leg length l; the kit's model takes (b + 1) l + b (2 w / 1.85 + ps), here
* 21.5 um, and the layout draws the same legs.
xrx x vss vss rppd w=1u l=10.055u b=1 ps=0.3u

* buffer, super source follower
* rpu is a resistor and not a current source, because PG comes within 0.2 V of VIN at ff, 125 C, 1.32 V and
* 0.5 mA, where no pull-up device stays saturated; mpu gives the transient pull-up
* mf is wide, so that p1 leaves msh its headroom at ss, -40 C, 1.08 V, and short, so that its gate loads X little
* msh feeds p1 25 uA, mf takes 11 uA and mctl takes what ldo_shift asks for, so the rest flows through
* rsh and PG = X + Vsg(mf) - (I(msh) - I(mf) - I(mctl)) rsh, either side of X + Vsg(mf)
xrpu vin pg vss rppd w=0.5u l=28.425u b=1 ps=0.3u  $ 30 kohm, 7 to 30 uA over PG's range
xmsh p1 pw vin vin sg13_lv_pmos w=160u l=4u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u  $ long, because the shift is the small difference of msh, mf and mctl, and their mismatch moves X
xrsh pg p1_shift vss rppd w=0.5u l=28.215u b=3 ps=0.3u  $ 60 kohm, a shift from -0.4 to +0.6 V
xmf d x p1 p1 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmfs d nlong vss vss sg13_lv_nmos w=76.8u l=8u ng=24 as=15.55p ad=14.59p ps=92.92u pd=85.92u  $ long, on its own 8 um diode, so that its share of X's mismatch stays near 1.5 mV
xmfb pg d vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u  $ wide enough that d leaves mf 50 mV at ff, 125 C, 1.08 V with MPA at the top of its dead zone, where mfb also sinks mpd's current; at 10 um the FVF kept under 50 degrees at ss, -40 C
xmctl p1 shc c1 vss sg13_lv_nmos w=48u l=3u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u  $ degenerated, so the replica loop's gain stays small
xrd c1 vss vss rppd w=2u l=23.955u b=2 ps=0.3u  $ wide, because a 0.5 um rppd's mismatch moved X by 3 mV sigma

* class-AB pull-up on PG
* A static pull-up let PG rise at only 20 mV/ns, and the FVF limit-cycled at 50 MHz with MPA swinging 2 to 50 mA
* after a load step. ccp couples d's fall onto mpu's gate, so mpu pulls PG up hard while mf is cut off. At DC,
* mstatic mirrors mad's 1.25 uA four times, 5 uA at every VIN, and mpu gives the transient boost. Neither is a
* current source that the headroom rows count.
* mlim, a 1/62 copy of MPA on PG, feeds mpu, so the kick scales with MPA's current. An unlimited kick cut MPA
* off for 25 ns at 0.5 mA, and the FVF relaxed at 15 MHz by 35 mV at ss, -40 C after every release.
xmad gbias gbias vin vin sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xman gbias nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrgate gbias gpu vss rhigh w=0.5u l=22.4u b=3 ps=0.3u  $ 250 kohm, holds gpu's step for about 30 ns
xccp d gpu cap_cmim w=7u l=7u
xmlim pu pg vin vin sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmpu pg gpu pu vin sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmstatic pg gbias vin vin sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ static 5 uA that mlim would starve at light load, where d then left the follower's sink 37 mV at ff, 125 C, 1.32 V

* adaptive load on PG
* mpd carries 1/100 of MPA's current, so PG's conductance grows with MPA's gm. With MPA at 20 mA and code 0 the
* FVF crossed at 200 MHz with 5 degrees and limit-cycled after a load step; the load keeps the crossover near
* 70 MHz there, damps the ringing that the comparators' kicks excited with MPA near 3 mA, and costs nothing at
* 0.5 mA.
xmpd pg pg vin vin sg13_lv_pmos w=20u l=0.13u ng=5 as=4.24p ad=4.4p ps=26.12u pd=26.2u  $ 20 um and not 16, for the FVF's margin at ss, -40 C with the drawn stage's wiring; 24 um took the follower's headroom at ff, 125 C
.ends
