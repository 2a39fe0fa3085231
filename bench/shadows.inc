* shadows of the headroom devices
* They read the extracted power stage's nets, where xfvf/d is the node xfvf_d. Each shadow has its device's size,
* and controlled sources copy that device's terminal voltages onto it, so it shows the same vds and vdss and loads
* nothing. That holds without mismatch only, since a shadow draws a mismatch of its own.
ecopy_x copy_x 0 xcore.x 0 1
ecopy_vg1 copy_vg1 0 xcore.vg1 0 1
ecopy_vout copy_vout 0 vout 0 1
ecopy_vin copy_vin 0 vin 0 1
ecopy_pg copy_pg 0 xcore.pg 0 1
ecopy_shc copy_shc 0 xcore.shc 0 1
ecopy_pw copy_pw 0 xcore.xpower.pw 0 1
ecopy_nw copy_nw 0 xcore.xpower.nw 0 1
ecopy_nlong copy_nlong 0 xcore.xpower.nlong 0 1
ecopy_d copy_d 0 xcore.xpower.xfvf_d 0 1
ecopy_p1 copy_p1 0 xcore.p1 0 1
ecopy_c1 copy_c1 0 xcore.xpower.xfvf_c1 0 1
xshadow_m1 copy_x copy_vg1 copy_vout copy_vout sg13_lv_pmos w=64u l=0.26u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xshadow_sink copy_x copy_nw 0 0 sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.8u pd=25.64u
xshadow_follower copy_d copy_x copy_p1 copy_p1 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xshadow_follower_sink copy_d copy_nlong 0 0 sg13_lv_nmos w=76.8u l=8u ng=24 as=15.55p ad=14.59p ps=92.92u pd=85.92u
xshadow_pull_down copy_pg copy_d 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshadow_shift_source copy_p1 copy_pw copy_vin copy_vin sg13_lv_pmos w=160u l=4u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
xshadow_shift_sink copy_p1 copy_shc copy_c1 0 sg13_lv_nmos w=48u l=3u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u

* schematic names of the same nets
* The hierarchical schematic knows these nets only as xfvf.d and so on. A 0 V source joins each to its extracted
* name, so that the deck runs on both netlists. On the extracted netlist the schematic names are loose nodes.
vjoin_d xcore.xpower.xfvf_d xcore.xpower.xfvf.d 0
vjoin_c1 xcore.xpower.xfvf_c1 xcore.xpower.xfvf.c1 0
