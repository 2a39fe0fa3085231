* two fingers that merge, and fingers that differ from them in gate, l, body, net pair or model
.subckt apart d s g g2 vss nw
X0 d g s nw sg13_lv_pmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=0.13u pre_layout=0
Cw0 g vss 1.5e-16
X1 d g2 s nw sg13_lv_pmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=0.13u pre_layout=0
X2 d g s nw sg13_lv_pmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=0.26u pre_layout=0
X3 d g s vss sg13_lv_pmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=0.13u pre_layout=0
X4 d g vss nw sg13_lv_pmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=0.13u pre_layout=0
X5 d g s nw sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=0.13u pre_layout=0
X6 d s vss rppd l=20u w=0.5u b=0
Cw1 d s 2.25e-16
X7 s g d nw sg13_lv_pmos ad=0.3p pd=2u as=0.9p ps=5u w=3u l=0.13u pre_layout=0
Rfloat0 net_1 0 1e15
.ends apart
.subckt other d s g nw
X0 d g s nw sg13_lv_pmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=0.13u pre_layout=0
.ends other
