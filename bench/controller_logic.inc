* controller through d_cosim
* The bridges get 100 ps, because XSPICE would give each 1 ns.
* The controller gets the routed controller's clock-to-output delay at the slow corner, which the flow writes
* into cosim_delay.inc. The flow keeps it above the benches' largest time step, the 1 ns that each tran
* sets. A step that ends more than the delay after an output is cut back by d_cosim, and if the shorter step is
* then rejected, ngspice lands before the time the logic has already reached, which d_cosim cannot undo.
.include $ROOT/build/ctrl/cosim_delay.inc

.model to_digital adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=100p t_fall=100p)
.model controller d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wavdrop_ctrl_cosim.vvp"] delay={controller_delay})

adigital [clk rst_n rel freeze force test_mode cmp_hi cmp_lo cmp_i
+ force_code8 force_code7 force_code6 force_code5 force_code4 force_code3 force_code2 force_code1 force_code0
+ droop_on7 droop_on6 droop_on5 droop_on4 droop_on3 droop_on2 droop_on1 droop_on0]
+ [dclk drst_n drelease dfreeze dforce dtest_mode dcmp_hi dcmp_lo dcmp_i dforce_code8 dforce_code7 dforce_code6 dforce_code5 dforce_code4 dforce_code3 dforce_code2 dforce_code1 dforce_code0
+ ddroop_on7 ddroop_on6 ddroop_on5 ddroop_on4 ddroop_on3 ddroop_on2 ddroop_on1 ddroop_on0]
+ to_digital
acontroller [dclk drst_n drelease dfreeze dforce dtest_mode dcmp_hi dcmp_lo dcmp_i dforce_code8 dforce_code7 dforce_code6 dforce_code5 dforce_code4 dforce_code3 dforce_code2 dforce_code1 dforce_code0
+ ddroop_on7 ddroop_on6 ddroop_on5 ddroop_on4 ddroop_on3 ddroop_on2 ddroop_on1 ddroop_on0]
+ [dfine15 dfine14 dfine13 dfine12 dfine11 dfine10 dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dcoarse7 dcoarse6 dcoarse5 dcoarse4 dcoarse3 dcoarse2 dcoarse1 dcoarse0 dthr_hi_sel
+ dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ controller
