.subckt ldo_fvf vin vpass vss vout vg1 pg pg_pass x rep nb pb

* pass device MPA
* 250 fingers of 4 um; 20 mA at VOUT 0.62 V with PG near its floor
xmpa vout pg_pass vpass vpass sg13_lv_pmos w=1000u l=0.13u ng=250 as=191.2p ad=190p ps=1103.6u pd=1095u

* replica MPr, one finger of MPA's kind, N = 250
xmpr rep pg_pass vpass vpass sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-gate M1
* 20 uA of sink and up to 150 uA through the damping resistor; wide and in weak inversion, so its saturation
* voltage leaves X room under VOUT at VIN 1.32 V
xm1 x vg1 vout vout sg13_lv_pmos w=64u l=0.26u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* sink at X, four bias units
xmsk x nb vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* damping at X
* 3.9 kohm holds the gain into X near ten, so the FVF loop keeps 40 degrees even with MPA at 20 mA and code 0.
* A resistor to VSS and not an RC: a capacitor-coupled damper clamped X's swing and tripled the undershoot.
xrx x vss vss rppd w=1u l=15u

* buffer, super source follower
* mbp is kept to four bias units and mfb made wide, because PG's floor is the Vgs that mfb needs to sink mbp
* mf is small, since its gate loads X; its gate-drain capacitance set the FVF's second pole when it was 80 um wide
* msh feeds p1 one bias unit more than mfs draws, and that unit flows back through rsh, so
* PG = X + Vsg(mf) - 90 mV, which centres X between the sink's and M1's limits at typical
xmbp pg pb vin vin sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmsh p1 pb vin vin sg13_lv_pmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xrsh pg p1 vss rppd w=1u l=67u
xmf d x p1 p1 sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmfs d nb vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmfb pg d vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* class-AB pull-up on PG
* mbp alone let PG rise at only 20 mV/ns, and the FVF limit-cycled at 50 MHz with MPA swinging 2 to 50 mA after a
* load step. When mf cuts off, d falls to VSS, the follower mls takes gpu down a Vsg above it, and mpu pulls PG
* up hard. At rest gpu sits about 0.84 V up, so mpu carries little at 1.08 V but about 0.17 mA at 1.32 V
xmls vss d gpu gpu sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmlb gpu pb vin vin sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpu pg gpu vin vin sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* wire loads
cpg pg_pass vss 50f
cx x vss 10f
cvout vout vss 100f
cvg1 vg1 vss 10f
.ends
