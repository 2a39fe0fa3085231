.subckt ldo_clk vin vss clk_in clk clkb

* input stage
xi1p n1 clk_in vin vin sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ small, the pin sees about 5 fF behind its 200 ohm
xi1n n1 clk_in vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u

* clk driver
xckp clk n1 vin vin sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=0.81p ps=7.76u pd=3.62u  $ three comparators, the controller's 100 fF and the route
xckn clk n1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* clkb through one more stage
xi2p n2 n1 vin vin sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcbp clkb n2 vin vin sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one pmos comparator and its route
xcbn clkb n2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
cwclk clk vss 30f
cwclkb clkb vss 15f
.ends
