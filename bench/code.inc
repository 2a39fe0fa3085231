* code held at the driver inputs
.param fine=0 coarse=0
vfine0 fine_on0 0 {vdd*(fine>0)}
vfine1 fine_on1 0 {vdd*(fine>1)}
vfine2 fine_on2 0 {vdd*(fine>2)}
vfine3 fine_on3 0 {vdd*(fine>3)}
vfine4 fine_on4 0 {vdd*(fine>4)}
vfine5 fine_on5 0 {vdd*(fine>5)}
vfine6 fine_on6 0 {vdd*(fine>6)}
vfine7 fine_on7 0 {vdd*(fine>7)}
vfine8 fine_on8 0 {vdd*(fine>8)}
vfine9 fine_on9 0 {vdd*(fine>9)}
vfine10 fine_on10 0 {vdd*(fine>10)}
vfine11 fine_on11 0 {vdd*(fine>11)}
vfine12 fine_on12 0 {vdd*(fine>12)}
vfine13 fine_on13 0 {vdd*(fine>13)}
vfine14 fine_on14 0 {vdd*(fine>14)}
vfine15 fine_on15 0 {vdd*(fine>15)}
vcoarse0 coarse_on0 0 {vdd*(coarse>0)}
vcoarse1 coarse_on1 0 {vdd*(coarse>1)}
vcoarse2 coarse_on2 0 {vdd*(coarse>2)}
vcoarse3 coarse_on3 0 {vdd*(coarse>3)}
vcoarse4 coarse_on4 0 {vdd*(coarse>4)}
vcoarse5 coarse_on5 0 {vdd*(coarse>5)}
vcoarse6 coarse_on6 0 {vdd*(coarse>6)}
vcoarse7 coarse_on7 0 {vdd*(coarse>7)}

* controller's threshold select, held on I_hi
vselect thr_hi_sel 0 {vdd}

* clock stopped, test mode on
* TEST_MODE masks the release, which never asserts at DC. Left live, its gating of the array gave the operating
* point search a state with no solution, and at slow_cold one mismatch sample of acc did not converge.
vclk clk_source 0 0
vtest test_source 0 {vdd}
