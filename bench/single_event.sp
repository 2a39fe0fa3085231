single-event current pulses at the pass gate, whole circuit with the controller
vin vin 0 {vdd}
.include $ROOT/bench/harness.inc
.include $ROOT/bench/clock.inc
.include $ROOT/bench/controller_logic.inc
.param reset_end=100n

* load
* The load stops drawing below 0.1 V, as a digital core does, as in the code search's operating points.
.param iload=20m
bload vout 0 i = {iload} * min(max(v(vout) / 0.1, 0), 1)

* pulses
* Double exponentials of 10 ps rise and 200 ps fall, the first pulling PG down and turning MPA hard on, the
* second 2.5 us later pulling PG up and cutting MPA off. PG holds about 4 pF, so 1 pC moves it about 0.25 V.
* Each starts 10 ns after a falling clock edge. measure/single_event.py sets first and gap and measures at them.
.param charge=1p first=1.01u gap=2.5u
.param peak={charge / (200p - 10p)}
ipull xcore.pg 0 exp(0 {peak} {first} 10p {first} 200p)
ipush 0 xcore.pg exp(0 {peak} {first + gap} 10p {first + gap} 200p)

* start from the searched code
* The operating point holds the array's gates at the searched code through these sources. FORCE rises after
* the reset's clear, loads the same code at the falling edges of 300 to 400 ns, and the controller's outputs
* take over the gates at 350 ns, while FORCE still pins the code. FORCE falls before the edge of 450 ns.
* In the runs of make single-event no release fired before the first pulse. At 20 mA the search keeps one unit
* less than the controller holds (35 at tt, 64 at slow_cold, 21 at fast_hot, 69 at slow_hot), the controller adds
* it at the first falling edge after FORCE falls, 452 ns, and the code then holds. With 0.1 pC, VOUT's mean over
* 0.9 to 1.0 us lay 0.13, 0.63, 0.07 and 0.39 mV from its mean over the run's last 0.5 us at tt, slow_cold,
* fast_hot and slow_hot, against 2.6 to 2.9 mV at the operating point, where the clock and the threshold select
* stood still. At 0.5 mA the code stays at 0, and VOUT's mean over 0.9 to 1.0 us lay within 0.08 mV of its final
* mean at the four corners.
* units is the count that bench/search.sp finds at the same load, which measure/single_event.py passes in.
.param units=0
.param coarse={(units > 16) * ceil((units - 16) / 10)} fine={units - 10 * coarse}
* The held levels are sources of their own, because B-sources read {vdd*(coarse>6)} as true at 69 units.
vheld_fine0 held_fine0 0 {vdd*(fine>0)}
vheld_fine1 held_fine1 0 {vdd*(fine>1)}
vheld_fine2 held_fine2 0 {vdd*(fine>2)}
vheld_fine3 held_fine3 0 {vdd*(fine>3)}
vheld_fine4 held_fine4 0 {vdd*(fine>4)}
vheld_fine5 held_fine5 0 {vdd*(fine>5)}
vheld_fine6 held_fine6 0 {vdd*(fine>6)}
vheld_fine7 held_fine7 0 {vdd*(fine>7)}
vheld_fine8 held_fine8 0 {vdd*(fine>8)}
vheld_fine9 held_fine9 0 {vdd*(fine>9)}
vheld_fine10 held_fine10 0 {vdd*(fine>10)}
vheld_fine11 held_fine11 0 {vdd*(fine>11)}
vheld_fine12 held_fine12 0 {vdd*(fine>12)}
vheld_fine13 held_fine13 0 {vdd*(fine>13)}
vheld_fine14 held_fine14 0 {vdd*(fine>14)}
vheld_fine15 held_fine15 0 {vdd*(fine>15)}
vheld_coarse0 held_coarse0 0 {vdd*(coarse>0)}
vheld_coarse1 held_coarse1 0 {vdd*(coarse>1)}
vheld_coarse2 held_coarse2 0 {vdd*(coarse>2)}
vheld_coarse3 held_coarse3 0 {vdd*(coarse>3)}
vheld_coarse4 held_coarse4 0 {vdd*(coarse>4)}
vheld_coarse5 held_coarse5 0 {vdd*(coarse>5)}
vheld_coarse6 held_coarse6 0 {vdd*(coarse>6)}
vheld_coarse7 held_coarse7 0 {vdd*(coarse>7)}
vhand hand 0 pwl(0 1 350n 1 351n 0)
bfine0 fine_on0 0 v = v(hand) * v(held_fine0) + (1 - v(hand)) * v(ctrl_fine_on0)
bfine1 fine_on1 0 v = v(hand) * v(held_fine1) + (1 - v(hand)) * v(ctrl_fine_on1)
bfine2 fine_on2 0 v = v(hand) * v(held_fine2) + (1 - v(hand)) * v(ctrl_fine_on2)
bfine3 fine_on3 0 v = v(hand) * v(held_fine3) + (1 - v(hand)) * v(ctrl_fine_on3)
bfine4 fine_on4 0 v = v(hand) * v(held_fine4) + (1 - v(hand)) * v(ctrl_fine_on4)
bfine5 fine_on5 0 v = v(hand) * v(held_fine5) + (1 - v(hand)) * v(ctrl_fine_on5)
bfine6 fine_on6 0 v = v(hand) * v(held_fine6) + (1 - v(hand)) * v(ctrl_fine_on6)
bfine7 fine_on7 0 v = v(hand) * v(held_fine7) + (1 - v(hand)) * v(ctrl_fine_on7)
bfine8 fine_on8 0 v = v(hand) * v(held_fine8) + (1 - v(hand)) * v(ctrl_fine_on8)
bfine9 fine_on9 0 v = v(hand) * v(held_fine9) + (1 - v(hand)) * v(ctrl_fine_on9)
bfine10 fine_on10 0 v = v(hand) * v(held_fine10) + (1 - v(hand)) * v(ctrl_fine_on10)
bfine11 fine_on11 0 v = v(hand) * v(held_fine11) + (1 - v(hand)) * v(ctrl_fine_on11)
bfine12 fine_on12 0 v = v(hand) * v(held_fine12) + (1 - v(hand)) * v(ctrl_fine_on12)
bfine13 fine_on13 0 v = v(hand) * v(held_fine13) + (1 - v(hand)) * v(ctrl_fine_on13)
bfine14 fine_on14 0 v = v(hand) * v(held_fine14) + (1 - v(hand)) * v(ctrl_fine_on14)
bfine15 fine_on15 0 v = v(hand) * v(held_fine15) + (1 - v(hand)) * v(ctrl_fine_on15)
bcoarse0 coarse_on0 0 v = v(hand) * v(held_coarse0) + (1 - v(hand)) * v(ctrl_coarse_on0)
bcoarse1 coarse_on1 0 v = v(hand) * v(held_coarse1) + (1 - v(hand)) * v(ctrl_coarse_on1)
bcoarse2 coarse_on2 0 v = v(hand) * v(held_coarse2) + (1 - v(hand)) * v(ctrl_coarse_on2)
bcoarse3 coarse_on3 0 v = v(hand) * v(held_coarse3) + (1 - v(hand)) * v(ctrl_coarse_on3)
bcoarse4 coarse_on4 0 v = v(hand) * v(held_coarse4) + (1 - v(hand)) * v(ctrl_coarse_on4)
bcoarse5 coarse_on5 0 v = v(hand) * v(held_coarse5) + (1 - v(hand)) * v(ctrl_coarse_on5)
bcoarse6 coarse_on6 0 v = v(hand) * v(held_coarse6) + (1 - v(hand)) * v(ctrl_coarse_on6)
bcoarse7 coarse_on7 0 v = v(hand) * v(held_coarse7) + (1 - v(hand)) * v(ctrl_coarse_on7)
bselect thr_hi_sel 0 v = v(hand) * {vdd} + (1 - v(hand)) * v(ctrl_thr_hi_sel)

* test pins
vlow low_source 0 0
rfreeze low_source freeze 1k
* TEST_MODE masks the release for the operating point, as in the code search, and falls within the reset.
vtest test_source 0 pwl(0 {vdd} 50n {vdd} 50.3n 0)
vforce force_source 0 pwl(0 0 275n 0 275.3n {vdd} 425n {vdd} 425.3n 0)
rforce force_source force 1k
vforce_code0 force_code0 0 {vdd*(floor(fine/1) - 2*floor(fine/2))}
vforce_code1 force_code1 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
vforce_code2 force_code2 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
vforce_code3 force_code3 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
vforce_code4 force_code4 0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
vforce_code5 force_code5 0 {vdd*(floor(coarse/1) - 2*floor(coarse/2))}
vforce_code6 force_code6 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
vforce_code7 force_code7 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
vforce_code8 force_code8 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}

* controller's outputs, the gates through the sources above
aanalog [dfine15 dfine14 dfine13 dfine12 dfine11 dfine10 dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dcoarse7 dcoarse6 dcoarse5 dcoarse4 dcoarse3 dcoarse2 dcoarse1 dcoarse0 dthr_hi_sel
+ dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [ctrl_fine_on15 ctrl_fine_on14 ctrl_fine_on13 ctrl_fine_on12 ctrl_fine_on11 ctrl_fine_on10 ctrl_fine_on9 ctrl_fine_on8
+ ctrl_fine_on7 ctrl_fine_on6 ctrl_fine_on5 ctrl_fine_on4 ctrl_fine_on3 ctrl_fine_on2 ctrl_fine_on1 ctrl_fine_on0
+ ctrl_coarse_on7 ctrl_coarse_on6 ctrl_coarse_on5 ctrl_coarse_on4 ctrl_coarse_on3 ctrl_coarse_on2 ctrl_coarse_on1 ctrl_coarse_on0
+ ctrl_thr_hi_sel code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ to_analog

.control
save vout vin i(vpass) rel code0 code1 code2 code3 code4 code5 code6 code7 code8
tran 0.5n 6.01u 0 1n
.include $ROOT/bench/record.inc
wrdata single_event.txt vout code release impa
.endc
.end
