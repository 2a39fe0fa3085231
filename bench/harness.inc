* pass device and array on their own pins, so their currents can be read
* each pin has 10 mohm in series, which moves VOUT by under 0.2 mV at 20 mA
vpass vin pass_pin 0
rpass pass_pin vpass 10m
varray vin array_pin 0
rarray array_pin varray 10m

* reference and output capacitor
vref vref_source 0 0.6
rref vref_source vref 10k
cout vout esr 1n
resr esr 0 0.1

* clock and test pin through their source impedance
rclk clk_source clk_pin 200
rtest test_source test_mode 1k

.include $ROOT/ip/wavdrop_core.sp
xcore vin vpass varray 0 vout vref clk_pin clk rel test_mode cmp_hi cmp_lo cmp_i thr_hi_sel
+ fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7 fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
+ coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 coarse_on7
+ freeze force droop_on0 droop_on1 droop_on2 droop_on3 droop_on4 droop_on5 droop_on6 droop_on7 wavdrop_core

* droop path's power-up state
* VIN's ramp leaves the arm flop disarmed and every droop unit off (the start-up run shows it). A run that starts
* from a DC operating point at full VIN would otherwise pick either state of each latch.
.ic v(xcore.xdroop.m)=0 v(xcore.xdroop.armed)=0
