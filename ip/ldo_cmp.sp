.subckt ldo_cmp_n vin vss clk inp inn q

* preamplifier
* A static stage keeps the latch's kick off the divider taps, which are tens of kohm.
xpinp an inp ptail vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 8 um2 each, pair sigma about 2 mV at 3.9 mV.um
xpinn ap inn ptail vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xptail ptail vss vss rhigh w=0.5u l=51u  $ 150 kohm, about 2 uA with the tail near 0.3 V
xploadp vin an vss rhigh w=1u l=162u  $ 240 kohm, 0.8 times twice the tail, so the drop follows the tail and not the sheet
xploadn vin ap vss rhigh w=1u l=162u
xcan an vss cap_cmim w=4u l=4u  $ 25 fF absorbs the latch's gate kick and settles in 6 ns
xcap ap vss cap_cmim w=4u l=4u

* tail switch
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch input pair
xinp dinp ap tail vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, its gate charge kicks the preamplifier, and its offset is divided by the gain of 4 or more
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

* preamplifier
xpinp an inp ptail vin sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 5 um2 each, pair sigma about 1.4 mV at 2.2 mV.um
xpinn ap inn ptail vin sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xptail vin ptail vss rhigh w=0.5u l=93u  $ 275 kohm, about 2 uA with 0.55 V across it
xploadp an vss vss rhigh w=1u l=150u  $ 220 kohm, 0.4 times twice the tail, keeps the pair saturated at 0.1 V in at ff, 125 C, 1.32 V
xploadn ap vss vss rhigh w=1u l=150u
xcan an vss cap_cmim w=4u l=4u  $ 25 fF absorbs the latch's gate kick and settles in 6 ns
xcap ap vss cap_cmim w=4u l=4u

* tail switch, on while clkb is low
xtail tail clkb vin vin sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch input pair
xinp dinp ap tail vin sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ the preamplifier gains only about 2 at 0.45 V in, so this pair's offset still counts
xinn dinn an tail vin sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled latch
xlpp outp outn dinp vin sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpn outn outp dinn vin sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnp outp outn vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlnn outn outp vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
