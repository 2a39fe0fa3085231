rc step, time to 63 percent
vstep input 0 pulse(0 {vdd} 1n 1p 1p 1 2)
rseries input output 1k
cshunt output 0 1n

.control
tran 10n 5u
let target = 0.63 * v(input)[length(time) - 1]
meas tran crossing when v(output) = target rise = 1
let rc_time = crossing - 1n
echo "rc_time = $&rc_time"
.endc
.end
