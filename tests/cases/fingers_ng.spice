* a device of two fingers, one finger written the other way round and over two lines, and a device of three
.subckt multi a b g vdd
X0 a g b vdd sg13_lv_pmos ad=1.2p pd=6u as=0.6p ps=3.5u w=4u l=0.13u ng=2 pre_layout=0
Cw0 a vdd 3e-16
X1 b g a vdd sg13_lv_pmos ad=0.8p pd=4.5u
+ as=0.4p ps=2.5u w=2u l=130n pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=0.9p pd=5u as=1.5p ps=7.5u w=6u l=0.13u ng=3 pre_layout=0
.ends multi
