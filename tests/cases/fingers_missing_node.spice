* proto, extracted by Magic
.subckt proto vin vout g vss
X0 vss vout untied_substrate rppd l=20u w=0.5u b=0
X1 vout g vin vin sg13_lv_pmos ad=0.3325p pd=2.13u as=0.595p ps=4.18u w=1.75u l=0.13u pre_layout=0
X2 vin g vout sg13_lv_pmos ad=0.595p pd=4.18u as=0.3325p ps=2.13u w=1.75u l=0.13u pre_layout=0
Cw0 g untied_substrate 1.3199e-16
Cw1 g vin 1.4859e-16
Cw2 g vout 6.319e-17
Cw3 net_5_2_5 untied_substrate 2.65581e-15
Cw4 net_5_2_5 vout 1.931e-17
Cw5 net_5_2_5 vss 1.865e-17
Cw6 untied_substrate vin 2.1309e-16
Cw7 untied_substrate vout 4.888e-16
Cw8 untied_substrate vss 1.2316e-16
Cw9 vin vout 8.3322e-16
Rfloat0 net_5_2_5 0 1e15
Rsubstrate untied_substrate 0 1m
.ends proto
