two-pole loop of known gain, opened by double injection
* The loaded side b is Rl with Cl, driven through Rs from an ideal amplifier, so the opening sees finite
* impedance both ways. T(s) = A gm R2 Rl / (Rs + Rl) / ((1 + s R2 C2) (1 + s (Rs || Rl) Cl)).
.param gain_a=20 gm=1m r2=10k c2=15.9155p rs=2k rl=2k cl=7.95775p
.param inject=0

* opening from a to b
vopen b a dc 0 ac {inject == 1}
iopen 0 b dc 0 ac {inject == 2}

* loaded side, first stage and driver
rload b 0 {rl}
cload b 0 {cl}
gstage 0 m b 0 {gm}
rstage m 0 {r2}
cstage m 0 {c2}
edrive e 0 m 0 {-gain_a}
rsource e a {rs}

.control
set sweep_start = 1k
set sweep_stop = 1g
set opening = vopen
set driver = a
set load = b
.include $ROOT/bench/loop_gain.inc
.include $ROOT/bench/margin.inc
echo "loop_pm_deg = $&margin"
echo "loop_crossover_mhz = $&crossover"
.endc
.end
