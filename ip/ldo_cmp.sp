.subckt ldo_cmp_n vin vss clk inp inn q

* preamplifier
* A static stage keeps the latch's kick off the divider taps, which are tens of kohm.
xpinp an inp ptail vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 8 um2 each, pair sigma about 2 mV at 3.9 mV.um
xpinn ap inn ptail vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xptail ptail vss vss rhigh w=0.5u l=39u  $ 115 kohm, 2.5 to 3.2 uA at typical over the input range
xploadp vin an vss rhigh w=0.5u l=81u  $ 240 kohm, twice the tail, so the drop follows the tail and not the sheet, gain 5.8 or more at ff, 125 C
xploadn vin ap vss rhigh w=0.5u l=81u  $ narrow, for little parasitic capacitance
xcan an vss cap_cmim w=2u l=2u  $ 6 fF takes the latch's gate kick, and the output still settles in the 20 ns from an input step to the evaluation at ss, -40 C
xcap ap vss cap_cmim w=2u l=2u

* tail switch
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch input pair
xinp dinp ap tail vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, its gate charge kicks the preamplifier, and its offset is divided by the preamplifier's gain of 5 or more
xinn dinn an tail vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled latch
xlnp outp outn dinp vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnn outn outp dinn vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpp outp outn vin vin sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpn outn outp vin vin sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge while clk is low
xrop outp clk vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xron outn clk vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdp dinp clk vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn dinn clk vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* outputs rest high, so invert them for a nor latch
* The inverters give both outputs the same load whatever q holds. Loaded straight by the latch gates, the old state biased the next decision by more than 10 mV at ff, 125 C.
xisp set outp vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisn set outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirp reset outn vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirn reset outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nor latch, set when outp falls first
xsp1 sq reset vin vin sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 q qb sq vin sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp1 sqb set vin vin sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp2 qb q sqb vin sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads
cwop outp vss 1f
cwon outn vss 1f
cwq q vss 2f
.ends

.subckt ldo_cmp_p vin vss clk clkb inp inn q

* preamplifier bias
xpbias pbias pbias vin vin sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbias pbias vss vss rhigh w=0.5u l=500u  $ 1.5 Mohm, about 0.5 uA, the loads' sheet so that their drop is a resistor ratio times VIN less Vsg

* preamplifier
* The drop rises where gm/I falls (ff, 125 C) and the gain stays between 5.4 and 7.4 at every corner. A resistor tail lost half its current as the input rose to 0.45 V.
xptail ptail pbias vin vin sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ five times the bias, about 2.7 uA, 0.18 V across it at ss, -40 C, 1.08 V and 0.45 V in
xpinp an inp ptail vin sg13_lv_pmos w=18u l=0.5u as=6.12p ad=6.12p ps=36.68u pd=36.68u  $ 9 um2 each, pair sigma about 1 mV at 2.2 mV.um
xpinn ap inn ptail vin sg13_lv_pmos w=18u l=0.5u as=6.12p ad=6.12p ps=36.68u pd=36.68u  $ wide for gm/I, a wider pair slows the inputs through its Miller capacitance
xploadp an vss vss rhigh w=0.5u l=68u  $ 200 kohm, 0.25 V drop at typical, 0.31 V at ff, 125 C, 1.32 V, which leaves the pair 0.17 V at 0.1 V in
xploadn ap vss vss rhigh w=0.5u l=68u  $ narrow, for little parasitic capacitance
xcan an vss cap_cmim w=2u l=2u  $ 6 fF takes the latch's gate kick, and the output still settles in the 20 ns from an input step to the evaluation at ss, -40 C
xcap ap vss cap_cmim w=2u l=2u

* tail switch, on while clkb is low
xtail tail clkb vin vin sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch input pair
xinp dinp ap tail vin sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ its offset is divided by the preamplifier's gain of 5 or more
xinn dinn an tail vin sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled latch
xlpp outp outn dinp vin sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpn outn outp dinn vin sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnp outp outn vss vss sg13_lv_nmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ four times the area of 0.5 by 0.2 um, whose mismatch was the largest term of the latch's offset
xlnn outn outp vss vss sg13_lv_nmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* discharge while clkb is high
xrop outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xron outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdp dinp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn dinn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* outputs rest low, so invert them for the nand latch
xisp setb outn vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xisn setb outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirp resetb outp vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirn resetb outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nand latch, set when the inn side rises first
xsp1 q setb vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 q qb vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn1 q setb sq vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 sq qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp1 qb resetb vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 qb q vin vin sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn1 qb resetb sqb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn2 sqb q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
cwop outp vss 1f
cwon outn vss 1f
cwq q vss 2f
.ends
