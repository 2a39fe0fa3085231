controller through d_cosim, fine count after 10 falling clock edges

vin vin 0 {vdd}

* clock and reset through their source impedances
vclkpin clkpin 0 pulse(0 {vdd} 25n 0.3n 0.3n 24.7n 50n)
rclkpin clkpin clk 200
cclk clk 0 100f
vrstpin rstpin 0 pwl(0 0 10n 0 10.3n {vdd})
rrstpin rstpin rst_n 1k
crst rst_n 0 100f

* CMP_I high, every other input low
vcmpi cmp_i 0 {vdd}
vcmphi cmp_hi 0 0
vcmplo cmp_lo 0 0
vrel rel 0 0
vtest test_mode 0 0
vfreeze freeze 0 0
vforce force 0 0
vforce_code8 force_code8 0 0
vforce_code7 force_code7 0 0
vforce_code6 force_code6 0 0
vforce_code5 force_code5 0 0
vforce_code4 force_code4 0 0
vforce_code3 force_code3 0 0
vforce_code2 force_code2 0 0
vforce_code1 force_code1 0 0
vforce_code0 force_code0 0 0

.include $ROOT/bench/controller.inc

.control
set num_threads=1
save vin clk fine_on0 fine_on1 fine_on2 fine_on3 fine_on4 fine_on5 fine_on6 fine_on7
+ fine_on8 fine_on9 fine_on10 fine_on11 fine_on12 fine_on13 fine_on14 fine_on15
tran 0.1n 540n

* The tenth falling edge is at 500 ns and the eleventh at 550 ns.
let fine_sum = v(fine_on0)+v(fine_on1)+v(fine_on2)+v(fine_on3)+v(fine_on4)+v(fine_on5)+v(fine_on6)+v(fine_on7)
+ + v(fine_on8)+v(fine_on9)+v(fine_on10)+v(fine_on11)+v(fine_on12)+v(fine_on13)+v(fine_on14)+v(fine_on15)
meas tran fine_level find fine_sum at=530n
meas tran supply find v(vin) at=530n
let cosim_fine_after_10 = floor(fine_level/supply + 0.5)
echo "cosim_fine_after_10 = $&cosim_fine_after_10"
.endc

.end
