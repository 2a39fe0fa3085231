.subckt wavdrop_core vin vpass varray vss vout vref clk_pin clk rel test_mode cmp_hi cmp_lo cmp_i thr_hi_sel
+ fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7
+ freeze force droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7

* bias and reference
xbias vin vss nb pb ldo_bias
xdiv vin vss vout vref vref_f tap_lo fb tap_hi x_ref release_ref thr thr_hi_sel droop_tap ldo_divider

* loops
xea vin vss vref_f fb vg1 nb hold ldo_ea
xclamp vss x vg1 ldo_clamp
xpower vin vpass varray vss vout vg1 pg pg x rep x_ref vref_f shc shc nb rel_n fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ drive_on0 drive_on1 drive_on2 drive_on3 drive_on4 drive_on5 drive_on6 drive_on7 p1 p1 wavdrop_power
xsense vin vss vout rep rep s nb ldo_isense
xrelease vin vss x release_ref nb test_mode rel rel_n hold ldo_release

* clock and comparators
xclk vin vss clk_pin clk clkb ldo_clk
xcmphi vin vss clk tap_hi vref_f cmp_hi ldo_cmp_n
xcmplo vin vss clk vref_f tap_lo cmp_lo ldo_cmp_n
xcmpi vin vss clk clkb s thr cmp_i ldo_cmp_p

* droop path
* It adds coarse units within the clock period while VOUT is below 0.745 V, and the code adopts them.
xdroop vin vss droop_tap vref_f nb clk rel freeze force test_mode
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7
+ droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7
+ drive_on0 drive_on1 drive_on2 drive_on3 drive_on4 drive_on5 drive_on6 drive_on7 ldo_droop
.ends
