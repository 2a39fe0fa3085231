* clock, 20 MHz, and reset through their source impedance
vclk clk_source 0 pulse(0 {vdd} 25n 0.3n 0.3n 24.7n 50n)
vreset reset_source 0 pwl(0 0 {reset_end} 0 {reset_end + 0.3n} {vdd})
rreset reset_source rst_n 1k
