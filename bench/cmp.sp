comparators and clock buffer, decisions at 10 mV overdrive and preamplifier gain

vin vin 0 {vdd}

* clock pin through its source impedance
vclkpin clkpin 0 pulse(0 {vdd} 10n 0.3n 0.3n 24.7n 50n)
rclkpin clkpin clk_in 200
xclk vin 0 clk_in clk clkb ldo_clk
cctrl clk 0 100f

* moving inputs
* Each moving input steps 10 mV across the other after every falling clock edge, so a right decision toggles q every cycle and q is high in even cycles.

* cmp_hi at 0.55 V, tap_hi against the filtered reference
vtaphisrc taphisrc 0 pulse(0.56 0.54 40n 1n 1n 49n 100n)
rtaphi taphisrc taphi 42k
ctaphi taphi 0 10f
vrefhisrc refhisrc 0 0.55
rrefhi refhisrc refhi 50k
crefhi refhi 0 1.35p
xcmphi vin 0 clk taphi refhi qhi ldo_cmp_n
cqhi qhi 0 10f

* cmp_lo at 0.65 V, filtered reference against tap_lo
vreflosrc reflosrc 0 0.65
rreflo reflosrc reflo 50k
creflo reflo 0 1.35p
vtaplosrc taplosrc 0 pulse(0.64 0.66 40n 1n 1n 49n 100n)
rtaplo taplosrc taplo 32k
ctaplo taplo 0 10f
xcmplo vin 0 clk reflo taplo qlo ldo_cmp_n
cqlo qlo 0 10f

* cmp_i at 0.10 V, sensor node against the selected threshold tap
vslosrc slosrc 0 pulse(0.11 0.09 40n 1n 1n 49n 100n)
rslo slosrc slo 12.7k
cslo slo 0 50f
vthrlosrc thrlosrc 0 0.10
rthrlo thrlosrc thrlo 50k
cthrlo thrlo 0 15f
xcmpilo vin 0 clk clkb slo thrlo qilo ldo_cmp_p
cqilo qilo 0 10f

* cmp_i at 0.45 V
vshisrc shisrc 0 pulse(0.46 0.44 40n 1n 1n 49n 100n)
rshi shisrc shi 12.7k
cshi shi 0 50f
vthrhisrc thrhisrc 0 0.45
rthrhi thrhisrc thrhi 50k
cthrhi thrhi 0 15f
xcmpihi vin 0 clk clkb shi thrhi qihi ldo_cmp_p
cqihi qihi 0 10f

.control
set num_threads=1
save v(vin) v(clk) v(clkb) v(qhi) v(qlo) v(qilo) v(qihi)
tran 20p 360n 0 20p

let half = v(vin)[0]/2
let lo = 0.1*v(vin)[0]
let hi = 0.9*v(vin)[0]

* clock edges at the comparators
meas tran clkrise trig v(clk) val=$&lo rise=2 targ v(clk) val=$&hi rise=2
meas tran clkfall trig v(clk) val=$&hi fall=2 targ v(clk) val=$&lo fall=2
meas tran clkbrise trig v(clkb) val=$&lo rise=2 targ v(clkb) val=$&hi rise=2
meas tran clkbfall trig v(clkb) val=$&hi fall=2 targ v(clkb) val=$&lo fall=2
let edge = clkrise
let edge = edge*(edge ge clkfall) + clkfall*(clkfall gt edge)
let edge = edge*(edge ge clkbrise) + clkbrise*(clkbrise gt edge)
let edge = edge*(edge ge clkbfall) + clkbfall*(clkbfall gt edge)

* decisions of cycles 1 to 6
* The first cycle only settles the latches from the operating point. A q that has not toggled by the falling edge counts with 1 us, so a missed decision can never pass for a fast one.
let wrong = 0
let worst = 0
foreach q qhi qlo qilo qihi
  let cycle = 1
  repeat 6
    let tedge = 10n + 50n*cycle - 5n
    let tsample = tedge + 29n
    let expect = (cycle/2 eq floor(cycle/2))
    meas tran tclk when v(clk)=$&half rise=1 td=$&tedge
    meas tran qbefore find v($q) at=$&tedge
    meas tran qsample find v($q) at=$&tsample
    let wrong = wrong + ((qsample gt half) ne expect)
    let toggled = (time gt tedge)*(time lt tsample)*((v($q) gt half) ne (qbefore gt half))
    let tq = vecmin(time + 1*(1 - toggled))
    let delay = (tq lt tsample)*(tq - tclk) + (tq ge tsample)*1u
    let worst = worst*(worst ge delay) + delay*(delay gt worst)
    let cycle = cycle + 1
  end
end

let cmp_decision_ns = worst*1e9
let clk_edge_ns = edge*1e9
echo "cmp_decisions_wrong = $&wrong"
echo "cmp_decision_ns = $&cmp_decision_ns"
echo "clk_edge_ns = $&clk_edge_ns"

* static preamplifier gain
* With the clock low the latches rest and each preamplifier is static. Each moving input sits 2 mV below and then 2 mV above the fixed one.
save v(xcmphi.ap) v(xcmphi.an) v(xcmplo.ap) v(xcmplo.an) v(xcmpilo.ap) v(xcmpilo.an) v(xcmpihi.ap) v(xcmpihi.an)
alter @vtaphisrc[pulse] = [ 0.548 0.548 40n 1n 1n 49n 100n ]
alter @vtaplosrc[pulse] = [ 0.652 0.652 40n 1n 1n 49n 100n ]
alter @vslosrc[pulse] = [ 0.098 0.098 40n 1n 1n 49n 100n ]
alter @vshisrc[pulse] = [ 0.448 0.448 40n 1n 1n 49n 100n ]
op
let diff = v(xcmphi.ap) - v(xcmphi.an)
set below_hi = "$&diff"
let diff = v(xcmplo.ap) - v(xcmplo.an)
set below_lo = "$&diff"
let diff = v(xcmpilo.ap) - v(xcmpilo.an)
set below_ilo = "$&diff"
let diff = v(xcmpihi.ap) - v(xcmpihi.an)
set below_ihi = "$&diff"
alter @vtaphisrc[pulse] = [ 0.552 0.552 40n 1n 1n 49n 100n ]
alter @vtaplosrc[pulse] = [ 0.648 0.648 40n 1n 1n 49n 100n ]
alter @vslosrc[pulse] = [ 0.102 0.102 40n 1n 1n 49n 100n ]
alter @vshisrc[pulse] = [ 0.452 0.452 40n 1n 1n 49n 100n ]
op
let gain_hi = (v(xcmphi.ap) - v(xcmphi.an) - $below_hi)/4m
let gain_lo = (v(xcmplo.ap) - v(xcmplo.an) - $below_lo)/4m
let gain_ilo = (v(xcmpilo.ap) - v(xcmpilo.an) - $below_ilo)/4m
let gain_ihi = (v(xcmpihi.ap) - v(xcmpihi.an) - $below_ihi)/4m

* smallest of the four
let gain = gain_hi*(gain_hi le gain_lo) + gain_lo*(gain_lo lt gain_hi)
let gain = gain*(gain le gain_ilo) + gain_ilo*(gain_ilo lt gain)
let gain = gain*(gain le gain_ihi) + gain_ihi*(gain_ihi lt gain)
echo "cmp_preamp_gain = $&gain"
.endc
.end
