controller through d_cosim, fine count after 10 falling clock edges

vin vin 0 {vdd}

* clock and pins through their source impedances
vclkpin clkpin 0 pulse(0 {vdd} 25n 0.3n 0.3n 24.7n 50n)
rclkpin clkpin clk 200
cclk clk 0 100f
vrstpin rstpin 0 pwl(0 0 10n 0 10.3n {vdd})
rrstpin rstpin rst_n 1k
crst rst_n 0 100f
vcmpi cmp_i 0 {vdd}
vlow low 0 0

* controller
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model wavdrop_ctrl_model d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wavdrop_ctrl_cosim.vvp"] delay=100p)

ain [clk rst_n low low low low low low cmp_i low low low low low low low low low]
+ [dclk drst_n drelease dfreeze dforce dtest_mode dcmp_hi dcmp_lo dcmp_i
+ dforce_code8 dforce_code7 dforce_code6 dforce_code5 dforce_code4 dforce_code3 dforce_code2 dforce_code1 dforce_code0]
+ to_digital
actrl [dclk drst_n drelease dfreeze dforce dtest_mode dcmp_hi dcmp_lo dcmp_i
+ dforce_code8 dforce_code7 dforce_code6 dforce_code5 dforce_code4 dforce_code3 dforce_code2 dforce_code1 dforce_code0]
+ [dfine15 dfine14 dfine13 dfine12 dfine11 dfine10 dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dcoarse7 dcoarse6 dcoarse5 dcoarse4 dcoarse3 dcoarse2 dcoarse1 dcoarse0 dthr_hi_sel
+ dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ wavdrop_ctrl_model
aout [dfine15 dfine14 dfine13 dfine12 dfine11 dfine10 dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dcoarse7 dcoarse6 dcoarse5 dcoarse4 dcoarse3 dcoarse2 dcoarse1 dcoarse0 dthr_hi_sel
+ dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 thr_hi_sel
+ code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ to_analog

.control
set num_threads=1
save vin clk fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
tran 0.1n 540n

* The tenth falling edge is at 500 ns and the eleventh at 550 ns.
let fine_sum = v(fine0)+v(fine1)+v(fine2)+v(fine3)+v(fine4)+v(fine5)+v(fine6)+v(fine7)
+ + v(fine8)+v(fine9)+v(fine10)+v(fine11)+v(fine12)+v(fine13)+v(fine14)+v(fine15)
meas tran fine_level find fine_sum at=530n
meas tran supply find v(vin) at=530n
let cosim_fine_after_10 = floor(fine_level/supply + 0.5)
echo "cosim_fine_after_10 = $&cosim_fine_after_10"
.endc

.end
