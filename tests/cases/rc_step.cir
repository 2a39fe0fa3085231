rc load step for the wrdata reader
* 0.5 to 20 mA into 40 ohm and 1 nF with a 10 ns edge at 0.4 us, tau 40 ns
Iload 0 out PWL(0 0.5m 0.4u 0.5m 0.41u 20m)
Rload out 0 40
Cload out 0 1n

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
tran 5n 1u
let vout = v(out)
wrdata rc_step.txt vout
.endc
.end
