Design failures
===============

Each note gives a failure met while the first cut was brought up at typical, its cause and the fix. Figures are
schematic simulations at tt, 1.20 V, 27 C unless a note says otherwise.

Bias three times too strong
---------------------------

The beta multiplier gave about 14 uA a branch against 5 uA. Its four-to-one pair sat in strong inversion, where
the current falls with the square of the resistor and not in proportion to it, so the weak-inversion formula
undersized the resistor. The rppd grew from 36 to 75 squares, which gives about 5.3 uA a branch.

PG could not reach MPA's full drive
-----------------------------------

With eight bias units of pull-up on PG and a 4 um pull-down, the super source follower held PG above 0.6 V, and
a 400 um MPA gave only 14 mA at code 0. VOUT collapsed at 20 mA. PG's floor is the Vgs that the pull-down needs
to sink the pull-up current, so the pull-up went down to four units and the pull-down up to 40 um. MPA grew to
1000 um, which carries 20 mA with PG at 0.56 V and VOUT at 0.43 V.

Replica drain not held at VOUT
------------------------------

The first sensor passed the replica current through an NMOS cascode. At 0.5 mA its gate had to sit below the
floor of the pair's output, so the replica drain stayed 80 mV under VOUT and the reading was 10 % high. Its loop
also had two high-impedance nodes and only 3 degrees of phase margin. The cascode became a PMOS follower with
its source on the replica drain, driven through an NMOS level shift, so the replica drain is a low-impedance
node and the pair's output stays near 0.8 V. The sensor now reads within 1 % at 0.5 and 2.7 mA, and its loop
has 90 degrees.

FVF loop unstable with MPA at 20 mA
-----------------------------------

With the sink and M1 as the only load on X, the FVF crossed at 60 MHz with MPA parked at 2.7 mA, above the
poles at X and PG, and had 8 degrees of phase margin. An 18 kohm rppd from X to VSS brought that to 53 degrees,
but the pm bench opens the loop only at the parked code. The step_down run starts at 20 mA with code 0, and
there the FVF oscillated at about 40 MHz with MPA swinging between 7 and 40 mA, so the controller never
settled. With MPA at 20 mA the loop had 20 degrees. Two causes were found. The follower mf had been widened to
80 um to lower the buffer's shift, and its gate capacitance at X set the second pole. The gain into X also
rises with MPA's current, because X then leaves the sink's triode region. mf went back to 8 um at minimum
length, the damping resistor went down to 6.5 kohm, and M1 went to 64 um at 0.26 um so that the extra current
through the resistor costs no headroom.

The first step_up run with that circuit then showed a limit cycle at 50 MHz for 1.5 us after the load step,
with MPA swinging between 2 and 50 mA and VOUT by 140 mV peak to peak, until the array had taken the load. The
small-signal loop had 40 to 50 degrees at every MPA current, but PG fell fast through the wide pull-down and
rose at only 20 mV/ns on four bias units of pull-up. A class-AB pull-up (mpu, driven from the follower's drain
through a level shift) now lifts PG as fast as it falls, and the damping resistor went down to 3.9 kohm. The
same step at code 0 now settles with no ringing. The pull-up is not fully off at rest, and at VIN 1.32 V and
0.5 mA it carries about 0.17 mA against the buffer's pull-down. The specification states quiescent current at
typical only (288 uA there), but that standing current is still to be removed when the corners are closed.

A capacitor-coupled damper (9 kohm and 15 pF) was tried first, so that the resistor would carry no DC current.
It held X near its old level for the capacitor's time constant during a load step, because the sink could not
pull X against the resistor, and the undershoot rose to 429 mV.

Sink out of saturation at VIN 1.08 V
------------------------------------

PG follows VIN, and the buffer's shift from X to PG is nearly fixed, so X moves with VIN. At 1.08 V X fell below
the sink's saturation limit (-66 mV of margin). A small mf made it worse. The shift is now reduced by one bias
unit flowing backwards through the buffer's rppd (msh feeds the follower's source one unit more than it
carries), which centres X between the limits at typical. The shift still does not grow with VIN, so the
headroom rows are open at the corners.

Release asserted at DC
----------------------

Once the bias current was corrected, the release detector's pull-up fell from 14 to 5 uA, and the detector
tripped with X at 0.45 V. X sits at 0.45 V at 0.5 mA and VIN 1.20 V, so release held the array clear at light
load. A 56 kohm rppd in the detector's source now puts the trip at 0.62 V, between X's highest DC level at
typical (0.57 V, VIN 1.32 V, 0.5 mA) and M1's saturation limit there (0.63 V).

Controller output wider than 32 bits
------------------------------------

With one 34-bit output vector, ngspice stopped after its initial transient solution, even for a module that
only passed its inputs through. ngspice's Icarus link keeps each Verilog port in one 32-bit word. A 32-bit
output works, 33 bits hang and 34 bits give wrong values. The co-simulation wrapper now has two output ports,
25 bits of array drive and threshold select and 9 bits of code. The link fills the ports in order, most
significant bit first, so the instance lines of the benches did not change.

Bench faults
------------

A floating threshold select in the first DC decks left both transmission gates of the threshold multiplexer
half on. They shorted the divider between its threshold taps and moved the feedback tap by 1.8 %, which showed
as a 12 mV VOUT error. The DC decks now hold the select.

The first loop openings in the pm bench left the unused injection capacitors on their nodes. With the FVF gate
grounded through one of them, the error-amplifier loop showed 31 degrees, where it has over 80. Unused
openings now shrink their capacitors to 1 aF.

The first step decks saved the pass pin's node voltage and not its current, so the record had no MPA current.

With the kit's suggested gear integration at reltol 1e-4 and the default current and voltage tolerances, the
transient runs stopped with "timestep too small" at the end of a falling clock edge, where the controller's
bridges switch, at a different edge in each run. The runs now use abstol 1e-10 and vntol 1e-5, which are still
far below the microamps and millivolts that the benches measure.

At fast_hot the step_up run stopped at 3.39 us with "time reversal in Icarus Shim VPI". The release detector
fired and the controller cleared the code at once. The analog step then ended 222 ps after that output, more
than d_cosim's delay of 100 ps, so d_cosim cut the step back to the output time plus a third of the delay.
ngspice rejected the shorter step on its truncation error and tried a point 54 ps before the time Icarus had
already reached, which d_cosim cannot undo. A deck with the controller alone, a clock and a toggling CMP_I
reversed 60 times in 2 us at a delay of 100 or 300 ps and never at 0.5 ns or more. The controller now has a
delay of 1.5 ns, the routed controller's clock-to-output delay at the slow corner, which stays above the 0.5 ns
largest time step of every co-simulated bench, so d_cosim never has to cut a step.

The first transient decks left the test pin open. The release detector's NOR then sat at 0.38 V, and the
controller saw test mode at an undefined level. The decks now drive it low through its 1 kohm.

Corners of the schematic
========================

The notes below were met while the design was brought to the tt, slow_cold and fast_hot corners. Figures are
schematic simulations at the corner named.

Fixed buffer shift
------------------

The first cut's rppd shift was fixed, while the shift that puts X between its limits runs from about +0.42 V
at slow_cold to about -0.32 V at fast_hot. No fixed value served both, and every headroom, accuracy and
slow-corner step row failed. ldo_shift now sets the shift current from a replica: a two-finger slice of MPA
held at 0.8 V by an amplifier, and a half-scale copy of the buffer with its input at X_REF. The same control
sets mctl in the main buffer, so X sits at X_REF whenever MPA carries its 2.0 mA set current.

Replica amplifier against VOUT
------------------------------

The first replica amplifier held the slice's drain at VOUT. A droop then lowered VOUT below the drain, raised
shc and lifted PG, a positive feedback that outgained the FVF, and the operating point at tt, 1.08 V settled
with VOUT below ground. The slice's drain is now held at 0.8 V through a 3:1 tap against the filtered
reference, so VOUT no longer enters the replica loop.

X_REF taken from VOUT
---------------------

With X_REF on a VOUT divider tap, a collapsed VOUT took X_REF and the copy's input with it. The copy then held
PG at its set-current level, and with 20 mA of load the operating point stayed at VOUT near 30 mV. X_REF is now
0.35 VIN from an rhigh string, and the release threshold 0.475 VIN from the same string, so the release step
is 135 to 165 mV over VIN.

Ideal current loads in the DC benches
-------------------------------------

With an ideal current source as the load, the operating point could settle with VOUT pulled below ground.
The DC and AC benches now use a load that stops drawing below 0.1 V, as the start-up bench already did.

Headroom at the outer corners
-----------------------------

At ss, -40 C, 1.08 V the shift source msh had 11 mV beyond saturation, and at ss, 125 C the sink's saturation
voltage was 0.25 V, which left X only 0.1 V to fall. msh, the sink and the follower's sink now mirror pw and
nw, biases at an eighth of the bias cell's current density, and mf grew to 32 um so that p1 sits lower.

At ff, 125 C, 1.32 V and 0.5 mA, PG comes within 0.2 V of VIN, where no current source stays saturated, so
PG's static pull-up is a 30 kohm rppd. mpu, the class-AB pull-up, is now driven through a 75 fF capacitor
from d and biased near off, which removed its 0.17 mA standing current at 1.32 V.

At ff, 125 C the pull-down mfb needs so little gate voltage that d left the follower's sink in triode. A
0.5 um long mfb made it worse (d fell from 0.21 to 0.06 V), because the short device has the higher threshold
in this kit. mfb is now 6 um at 0.13 um.

FVF loop with MPA at 20 mA and code 0
-------------------------------------

With MPA widened to 2000 um, the FVF crossed at 200 MHz with 5 degrees of margin while MPA carried the whole
20 mA, and step_up limit-cycled at 50 MHz with MPA swinging from 0 to 100 mA. A lower damping resistor barely
moved the crossover. mpd, a diode-connected PMOS on PG carrying 1/125 of MPA's current, lowers the buffer's
gain as MPA's gm grows and costs nothing at 0.5 mA. At 1/250 the FVF still rang for microseconds at tt, kicked
every cycle by the threshold multiplexer, with MPA swinging from 0.3 to 9.5 mA near its set current.

The replica loop first crossed at 20 to 30 MHz with 31 degrees at fast_hot. Its pair is now degenerated by
200 kohm, which puts the crossover near 5 MHz with over 75 degrees.

At 6.7 kohm of damping the FVF had 49 degrees at slow_cold with the code parked at 20 mA. The resistor is now
5.6 kohm.

Error amplifier wind-down after a release
-----------------------------------------

With the first cut, a 20 to 0.5 mA step whose load returned 200 ns later undershot by 91 mV at tt, because the
error amplifier saw the overshoot and wound VG1 down before the load came back. The amplifier is now held while
the release is asserted. A transmission gate cuts the first stage from the second stage's gate, which keeps its
charge on the Miller capacitor, and the first stage's output is shorted to the mirror's diode so that it stays
near its DC level. On the first cut's core with the hold, the worst undershoot for returns after 50, 200 and
500 ns was 60 mV at tt.

Forced-code bench with VOUT held
--------------------------------

The first forced-code bench held VOUT through 2 ohm, and the full code's own 27 mA raised VOUT by 53 mV, which
put VOUT above the set point in both cases. VOUT is now held through 0.01 ohm. With VOUT held the error
amplifier only integrates its input error, and 15 mV moved VG1 by about 0.1 V/us, so the second case never
reached the other rail. The set point is now pushed 300 mV between the cases, and test mode is left with X low
so that only the exit's clear can clear the code.

Operating point at 20 mA from reset
-----------------------------------

The benches that start at 20 mA from reset (step_down, return_step, partial_step, step_down_freeze, line) ran
out of their 20 minutes at fast_hot. The operating point at 20 mA with the code at 0 failed gmin and source
stepping and fell back to a transient operating point of about 12 minutes. The load now rises from 0.5 to
20 mA during reset, at 50 ns.

Operating points at slow_cold and 1.32 V
----------------------------------------

At ss, -40 C and VIN 1.32 V, the operating points of the accuracy bench failed gmin and source stepping in most
mismatch samples, and in three of ten the transient fallback stopped on a too small time step, so the run
gave no value. A 10 Gohm shunt from every node to ground (ngspice's rshunt option) lets every sample converge
in under a minute. It draws 0.1 nA per volt, far below the microamps of the smallest branch.

CMP_I's preamplifier gain
-------------------------

CMP_I's preamplifier had a resistor tail from VIN, so its tail current fell by more than half as the input
rose from 0.1 to 0.45 V. Its gain fell to 3.0 at ss, -40 C and 3.8 at tt, the latch's offset reached the
input, and mismatch runs decided wrongly at 10 mV overdrive in 2 of 12 samples at tt and at fast_hot. A PMOS
current source now sets the tail, mirrored from a diode and a resistor on the same rhigh sheet as the loads,
which holds the gain between 5.4 and 7.4 over the range at every corner.

At ss, -40 C both comparator types then settled too slowly for the 20 ns between an input step and the next
evaluation. The 25 fF output capacitors and the parasitic capacitance of 1 um wide rhigh loads gave time
constants near 15 ns, the preamplifier outputs reached less than half their final value, and 7 of 12 mismatch
samples decided wrongly at slow_cold. The loads are now 0.5 um wide and the capacitors 6 fF. Without any
capacitor, the latch's kick reached the inputs unequally through the pair's gate-drain capacitance and moved
the threshold by 1.4 mV at ff, 125 C; 6 fF holds that to 0.6 mV.

Shift error under mismatch
--------------------------

With the first sizes of the buffer and its copy, X less X_REF with MPA at its set current had a sigma of 14 to
16 mV at tt over 10 mismatch samples, so mean -/+ 3 sigma spanned -46 to 42 mV. The shift is the small
difference of the currents of msh, mf and mctl through 60 kohm, so their current mismatch moves X. A longer
msh (4 um in place of 2 um) took sigma only from 16-19 to 14-16 mV. Runs at tt and 1.08 V with mismatch on one
group of devices at a time (16 samples each) then put 4 to 6 mV on each of the follower's sinks mfs and the shift
sinks mctl, in the buffer and in its copy, and 1 to 2 mV on every other group. Of mctl's share, 2.8 mV came from
its 0.5 um wide degeneration resistor.

mctl is now 48 um by 3 um on a 2 um wide rppd, and mfs is 76.8 um by 8 um. The first 8 um mfs was mirrored from
nw's 2 um diode and carried 2.2 times its current at ss, -40 C, which cut the slice off (X 163 mV below X_REF).
A stack of four 2 um devices matched the diode, but its top device had only 26 mV beyond saturation at ff,
125 C, 1.32 V. mfs now mirrors a diode of its own length (nlong). Sigma is 3.2 to 6.5 mV over the three corners.

The larger mfs and mctl took the FVF's margin at ss, -40 C with the code parked at 20 mA from 52.1 to 49.7
degrees, and step_up at slow_cold then rang at 46 MHz by 20 mV either way, with MPA between 2 and 4 mA, until the
run ended. mf's current was raised from 8 to 11 uA at tt (mfs at four times nlong's diode), which gives 53.5
degrees there and removed the ringing. settle_up fell from 1.86 to 0.35 us at tt.

The same sizes lifted the shift sink's margin at ff, 125 C, 1.08 V and 20 mA from 47.5 mV, below the
headroom_buffer limit, to 78 mV.

Take-over longer than the step run
----------------------------------

At slow_cold the fine unit is about 0.28 mA, so the array took 66 clocks to take over the 18 mA, and the code
last moved at 5.4 us, 3.4 us after the step. The 6 us step_up run then left less than the 0.5 us of steady code
that the ripple window needs. The run was lengthened to 7 us, and later shortened again (CI longer than its
aim, below).

Pass device reach
-----------------

pg_reach asks for 24 mA from MPA into 0.62 V at VIN 1.08 V with X at the sink's saturation edge plus 50 mV.
Three changes were made for it: MPA was widened from 1000 to 2000 um, X_REF was taken from VIN so that it stays
0.35 VIN while VOUT is held low, and the sink moved to the low-density bias nw so that its edge fell. The row is
still missed (17.2 mA at tt, 22.8 mA at slow_cold, 10.6 mA at fast_hot, schematic). With the power stage drawn and
mpd at 20 um it is 15.6, 20.4 and 9.8 mA (extracted).

The buffer follows X with a gain near one, so X's fall from X_REF to the sink's edge is the whole extra gate drive
of MPA beyond its set current. At fast_hot that fall is about 0.10 V (X_REF 0.378 V, edge 0.225 V plus 50 mV).
Even in weak inversion 0.10 V multiplies MPA's current by at most exp(0.10 V / (n UT)), about 10 at 125 C, so
no width of MPA carries 24 mA from a 2 mA set point. A higher X_REF at VIN 1.08 V would give the room, but M1
keeps only 82 mV beyond saturation at ff, 125 C, 1.32 V, where X_REF is 0.46 V, so X_REF cannot stay a fixed
fraction of VIN. The row stays open.

Start-up and the error amplifier's hold
---------------------------------------

During the VIN ramp the follower's sink is biased last, so d rises, mfb pulls PG low and MPA drives VOUT to VIN
(1.08 V at 1.9 us at ss, -40 C with 0.5 mA). The error amplifier has meanwhile wound VG1 up to about 0.55 V.
X then rises past the release threshold. While the hold followed the release without an end, VG1 stayed wound up
and the FVF held VOUT near 1.04 V, so start-up took 7.1 us at slow_cold and 0.5 mA once nlong's larger gate area
had slowed the sink's bias. The hold now follows the release for about 1 us (rel through 1 Mohm and 1.5 pF, NORed
with rel_n), which brings that start-up to 5.4 us, still above the 5 us limit. A 0.5 us hold gave 4.3 us, but
then step_down at slow_cold did not settle at all. Both came from the relaxation that the next note describes.

Light load at slow_cold after a release
---------------------------------------

After the 20 to 0.5 mA step at slow_cold, and after the start-up overshoot, the FVF relaxed at about 15 MHz.
Each cycle X rose, d fell to VSS, ccp kicked mpu and PG went to VIN, so MPA was off for about 25 ns. VOUT then
sagged, mfb pulled PG down to 0.44 V and MPA pulsed to 10 mA. VOUT swung by about 35 mV peak to peak and X
crossed the release threshold every cycle. The first cut had the same fault, hidden by its 5 us step_down run,
which ended while VOUT was still 37 mV high. step_down then ran to 6 us, where settle_down at slow_cold was
2.99 us. It now ends at 5 us again (CI longer than its aim, below).

These were tried, each in one step_down run at slow_cold:

* the hold shortened to 0.5 us: VOUT still swung at the end of the run;
* the damping resistor at X lowered from 5.6 to 4.7 kohm: no change;
* a weaker or shorter kick (ccp 4 by 4 um, or 5 by 5 um with 100 kohm on mpu's gate, or mpu halved to 16 um):
  VOUT still swung;
* the class-AB pull-up removed: step_down settled in 0.65 us, but step_up then settled in 2.6 us at tt and
  4.96 us at slow_cold with 18 mV of ripple.

The kick is needed at high current and harms at light load. mpu is now fed through mlim, a 1/62 copy of MPA
with its gate on PG, so the kick scales with MPA's current as mpd's load does. step_down at slow_cold then
settles in 0.40 us, start-up at slow_cold and 0.5 mA takes 4.5 us, and step_up keeps 0.35 us at tt. A 1/31
copy gave nearly the same figures.
mlim also starved mpu's static 5 uA at light load, so mfb carried less, d fell, and the follower's sink kept only
37 mV beyond saturation at ff, 125 C, 1.32 V and 0.5 mA. A separate 5 uA mirror on PG (mstatic) now carries the
static pull-up.

FVF margin with the power stage drawn
-------------------------------------

The first extraction of the drawn power stage left the FVF loop with 43 degrees at tt and 20 mA, against 59
degrees on the schematic. The wiring added 224 fF on p1, the follower's source, 162 fF on d, its drain, and
121 fF on X. Runs of the extracted pm bench with the wiring of one net at a time removed gave 53 degrees without
p1's wiring, 45 degrees without X's or PG's, and 25 degrees without d's.

A 1 pF MIM across the 60 kohm shift resistor rsh was tried first. It made PG follow p1 at high frequency and gave
56 degrees at tt and 50 degrees at slow_cold. But the capacitor must be charged whenever PG swings far, and in
return_step at slow_cold, where a release cuts MPA off and the load comes back 50 ns later, MPA took 60 ns to
reach 20 mA and VOUT fell by 383 mV (137 mV without it, 263 mV with 300 fF). A capacitor on d helped the small
signal in the same way and harmed the return in the same way (215 mV with 100 fF). Both were dropped.

The wiring itself was cut instead. The stripe that joins a device's drains now covers a band of 0.8 um and not
the whole finger, since over the long-channel shift sources it lay over every gate. Tracks stand 1.0 um apart
and spine lines 1.2 um. M1, the follower, its pull-down, the sink, the damping and shift resistors and the kick
capacitor share one row, with the follower's sinks just below it and the shift sources' main parts in the two
rows just above. p1 then carries 97 fF, d 96 fF and X 35 fF. The rest came from mpd, the adaptive load on PG,
which went from 16 to 20 um. The extracted FVF loop then keeps 51 degrees at slow_cold, 56 degrees at tt and 64
degrees at fast_hot, all at 20 mA, and return_step at slow_cold undershoots by 157 mV. The price is a slower
FVF: the step_up undershoot is 72, 122 and 86 mV at tt, slow_cold and fast_hot, against 54, 47 and 65 mV on the
schematic. With mpd at 24 um the
loop kept 52 degrees, but the follower kept only 42 mV beyond saturation at ff, 125 C, 1.08 V. More current in
the follower (16.5 uA instead of 11) gave 53 degrees but used up the shift's range, and X sat 35 mV under X_REF
at ss, -40 C, 1.08 V.

Resistor ends on one vertical
-----------------------------

The damping resistor at X was first drawn as one straight leg. Its two end pads then lay on one vertical, and
the stub that rises from the lower pad to the channel ran through the upper pad's via stack, which shorted X to
VSS in LVS. It is now two legs with both pads at the bottom, l = 10.055 um and b = 1, the same 21.5 um that
the model takes.

Series node strap short of its via
----------------------------------

The Metal2 strap joining the two series-node columns of the coarse NAND's NMOS first ended 0.04 um beyond its
Via1, and DRC flagged M2.c1 eight times. The strap now extends 0.05 um past each cut.

Shadow nodes on the hierarchical schematic
------------------------------------------

The headroom bench reads its devices through shadow transistors fed from the extracted power stage's inner nets,
such as xcore.xpower.xfvf_d. On the hierarchical schematic these names do not exist, and because the runs set
rshunt, ngspice makes them loose nodes at 0 V without an error, so the headroom would have printed wrong without
warning. Three 0 V sources in bench/sat.sp join the schematic names xfvf.d, xfvf.p1 and xfvf.c1 to the extracted
ones, so the same deck reads equal figures (within 0.01 mV) on the schematic, on a flattened copy and on the
extraction.

Release in the operating point search
-------------------------------------

With the power stage extracted, one mismatch sample of acc at slow_cold, VIN 1.08 V found no operating point at
20 mA: gmin and source stepping failed at every code near 62 units, and so did ngspice's transient fallback.
Larger iteration limits, more gmin or source steps, KLU and other pivot tolerances did not help. With TEST_MODE
high the same sample converged in 18 s to the same light-load figure. The release detector gates the array
through rel_n, and during the search that gating gave states with no DC solution, although the release never
asserts at DC. The benches that hold the code (acc, sat, pm, psr, shift, through bench/code.inc) now hold
TEST_MODE high, and sat, psr and shift gave the same figures as before.

Real-number model
=================

The notes below were met while the real-number model and its block runs were brought up. Figures are at tt with
the power stage extracted.

FVF from its small-signal loop alone
------------------------------------

The first model took MPA's response from the FVF loop's crossover and margin at 0.5 mA and at the heavy load,
with the loop's transconductance taken as a power law in MPA's current between them. The load step then
undershot by 233 mV against the transistors' 72 mV. The small-signal gain is lowest at the two ends that were
measured (18.7 MHz at 0.5 mA and 12.4 MHz at 18.5 mA, where X nears the sink) and highest in between, and the
transistors' VOUT sags from 2.02 to 2.10 us because MPA's gate is at its floor there. The model now follows the
FVF's DC load line, MPA's current against VOUT's droop with VG1 held, measured at eight loads up to 20 mA, and
takes only the second pole from the loop runs. Its undershoot is 72.8 mV, and its code settles at the
transistors' 36 units.

FVF loop at 20 mA with the code at 0
------------------------------------

MPA cannot carry 20 mA at code 0 with the FVF in regulation at any of the three corners. X then sits on the
sink, VG1 rails and the error amplifier alone holds VOUT, so the FVF loop has no crossover. The loop block run
lowers the load in 0.5 mA steps until X is above the sink's limit plus 50 mV and prints that load
(fvf_heavy_load, 18.5, 17 and 16 mA at tt, slow_cold and fast_hot). It has the same cause as the open pg_reach
row.

Release delay from MPA alone
----------------------------

A release from 10 to 0.5 mA with the code at 0 never asserted rel, because MPA still carries the 0.5 mA and is
never cut off. The release block run therefore starts with one coarse unit on, as after a load step, and a
load of 12 mA. With two units, the array carried 16.2 mA at fast_hot, more than the load, and rel was high
before the edge. The run now fails if rel is high before the load falls.

Error amplifier without rails
-----------------------------

The model's error amplifier first had no output limit. With a code forced above the load in test mode, which held
VOUT at 1.19 V for about 2 us, it wound to -3.5 V, and after the exit VOUT fell below zero before the loop
recovered. VG1 now stops at VSS and VIN, taken from its light-load level in the loop block run.

Controller flow
===============

Hold buffers from clock uncertainty
-----------------------------------

The first flow run gave the clock one uncertainty of 0.2 ns for setup and hold. Hold repair at the fast corner
then put 27 delay cells on register-to-register paths that launch and capture on the same falling edge, where
clock-to-output and logic take only about 0.15 ns. Jitter hardly moves a register's edge against itself, so the
SDC now gives hold 0.05 ns and keeps 0.2 ns for setup. The flow then adds one hold buffer, and the fast-corner
hold slack is 0.136 ns.

Layout builds at the same time
------------------------------

The first sign-off run with two planted faults that rebuild the drawing lost one of them: the kit's PCell library
writes a preprocessed module as via_stack_code_pre.py in the temporary folder and removes it after loading, and
the second build found it gone. The Makefile now gives each layout build a temporary folder of its own.

Loop margins and the droop path
===============================

The notes below were met while the loops were measured by double injection and the droop path was added. The
FVF figures are pm runs with the power stage extracted, MPA at its searched set current and a 20 mA load unless a
note says otherwise.

FVF margin with the pass gate loaded
------------------------------------

Opened by double injection at MPA's gate, the FVF has 27.4 degrees at tt and 20 mA, crossing at 43 MHz, where the
old opening with MPA's gate driven from an ideal source printed 56. The second pole is MPA's gate, about 4 pF
with its Miller part, against the buffer's output resistance. Three attempts were made to reach 50 degrees, each
at tt and slow_cold, the corners with the least margin, and the headroom bench at fast_hot, where the buffer has
the least headroom.

1. The adaptive load mpd at three times its width (60 um) gave 53.4, 53.6, 57.8 and 72.7 degrees at tt,
   slow_cold, fast_hot and slow_hot, and 56.9 degrees or more at 0.5 mA. The pull-down mfb then sinks mpd's
   larger current, its gate d rises, and the follower mf kept -25.8 mV beyond saturation at fast_hot and VIN
   1.08 V, against 50 mV.
2. mfb widened with mpd, so that d stays low. With mpd at 72 um and mfb at 20 um the FVF had 52.2 and 51.5
   degrees at tt and slow_cold and the buffer 55.6 and 58.2 mV of headroom at fast_hot. mpd carries 1/28 of
   MPA's current, and at 0.5 mA that is 13 uA more than today, which takes iq at tt (299.7 uA) over its 300 uA.
   With mfb at 12 um the headroom fell to 19 to 25 mV, and with mfb at 24 um it fell to 47 mV at VIN 1.32 V.
3. The damping resistor rx raised, so that M1's bias pays for mpd's current. At 7 kohm with mpd at 88 um the
   FVF had 50.8 and 49.97 degrees and the buffer 58.0 and 53.3 mV, for 2 uA more iq. At 8 kohm with mpd at 100 um
   iq falls by 2.5 uA, but the margin is 49.5 and 48.7 degrees.

A load on PG needs current to give conductance, since mpd sits in weak inversion at MPA's set current, and the
levers that cost no current trade the margin against the buffer's headroom at fast_hot. The FVF margin stays
pending at its present figures. A load switched in only while the array carries current would not serve alone,
since the margin at slow_cold and 0.5 mA is 35 degrees. The next lever is a smaller MPA, now that the droop path
carries the step, with the current that the comparators' static preamplifiers draw (21 uA each at tt) as the
budget for a load on PG.

Code search with MPA out of regulation
--------------------------------------

The DC benches searched the 20 mA code from MPA's current at code 0. Where MPA cannot carry 20 mA at code 0, VOUT
fell below 0.1 V, the load model stopped drawing, and the search started from a count that cut MPA off and
stopped there. The headroom bench then read -400 mV for M1 at fast_hot and 1.08 V. The unit current is now read
at the array's own pin with one coarse unit on, and the start follows from the deck's load.

Droop path that added every unit and then cleared itself
--------------------------------------------------------

The first droop path added one coarse unit every 1.3 ns at tt while its comparator took 3 to 4.6 ns to let go, and
at small overdrive its output sat mid-rail. On step_up at tt four units (about 20 mA) came on within 6 ns of the
first, VOUT rose to 0.827 V, MPA was cut off and the release fired before any falling edge. The release cleared the
units and the arm flop, which could set again only with VOUT above the trip, so MPA alone took VOUT to 0.683 V at tt
and to about 0 V at slow_hot. The comparator now has a second stage, whose sink and the first stage's tail are
boosted only while it is tripped, and its trip is set by the pair's balance and not by an inverter's threshold.
The unit interval (2.3 to 4.2 ns over the corners) is longer than the let-go. A release clears the units and
blocks new ones until the first falling edge after it ends, and leaves the arm state alone, which only FREEZE,
FORCE and TEST_MODE clear. step_up then undershoots 59.4, 76.1, 96.2 and 122.8 mV at tt, slow_cold, fast_hot
and slow_hot.

Droop latches set at the operating point
----------------------------------------

With VIN at its final value from time 0, the operating point picked either state of the droop path's latches, and
the droop bench found every unit on at the start and printed its trip from the fast droop (714.8 mV). The droop
bench ramps VIN, as the chip's supply does, and the harness starts the arm flop cleared.

Release that fired four times
-----------------------------

At slow_cold the release fired four times in 250 ns on step_down. The detector now adds 0.8 of a copy of X's branch
current while the release is asserted, 14.7 to 34.1 mV of hysteresis over the corners (a full copy gave 40.1 mV at
fast_hot). step_down at slow_cold still counts four releases: once MPA is cut off, VOUT falls back through about
0.81 V, MPA turns on in bursts of 1.4 to 3.4 mA that lift VOUT by about 20 mV and cut it off again, and each
burst takes X through both trips. The bursts are the FVF's low margin, and the release edges stay pending with it.
The count is three since the co-simulated runs integrate at trtol 7 (CI longer than its aim), which moved the
overshoot there by 0.2 mV, so the bursts sit close to the release's trip.

Release and droop path in turn at fast_hot
------------------------------------------

A step_up run at fast_hot that stopped on a too small time step (CI longer than its aim) was run again to 2.2 us
with the release, the droop comparator and its units saved. For about 450 ns after the load edge VOUT moved
between 0.695 and 0.937 V with the code at 0. The droop comparator tripped 16 ns after the edge, and four coarse
units, 8 to 9 mA each at that corner, came on within 4.8 ns. VOUT rose to 0.837 V, MPA was cut off, and the
release fired 17 ns after the trip, before the falling edge that would have adopted the units. It cleared them
and blocked new ones until the first falling edge after it ended. VOUT had fallen back to about 0.70 V by then, so
the droop path tripped at once and added four or five units again. Nine releases fired by 1.49 us, the code first
moved at 1.60 us, one fine unit a clock, and VOUT settled 1.62 us after the edge. Neither settle_up nor the
undershoot (96 mV) caught this, and the step benches measured no overshoot after a load rise. step_up now counts
the release's rising edges after the load rise as a project row at 0 (rise_release_edges), which stays pending at
fast_hot. A release that sheds one unit at a time and leaves the rest to the adopting edge is the planned fix.

Model block runs with repeated names
------------------------------------

The model's block runs stopped twice on a figure printed twice: the droop block printed droop_trip from a measure
and from an echo, and the loop block included the pm bench's margin deck once a loop, each printing crossing. The
droop block's measure has a name of its own, and the loop block measures each loop's crossover and phase under
its own names.

Quiescent-current window
------------------------

The iq bench ran 2 us at 0.5 ns steps with the routed controller in transistors and took 27 minutes at tt. Its mean
over 1 to 2 us was 299.64 uA, and over 0.8 to 1.3 us 299.68 uA, so the run was cut to 1.3 us and took 16 minutes.
It now ends at 1 us and takes the mean over 0.8 to 1.0 us, four clock periods, which read within 0.01 uA of the
mean over 0.8 to 1.3 us at tt. The mean over 0.6 to 0.8 us read 0.14 uA below it.

Load edge at a favourable clock phase
-------------------------------------

The step_up edge sat at 2.000 us, on a falling clock edge. A sweep of ten edge times from 2.000 to 2.045 us at tt,
each run to 2.5 us, gave 110.8 to 111.5 mV of undershoot and 127.8 mV at 2.045 us, where the droop path of that
time fired twice. The bench's edge was set to 2.045 us and has since moved 20 clock periods earlier, to 1.045 us,
at the same clock phase. The sweep was not repeated with the present droop path.

Model's droop path out of step with the transistors
---------------------------------------------------

With the droop path in the model as first written, every one of the controller bench's 19 load steps fired the
release within eight edges, because the model kept the droop comparator's trip delay (5.7 ns) for its let-go and
added two units more than the transistors, and a release also disarmed it. The transistors' step_up at tt, with
the release saved, shows no release. The droop block run now measures the let-go (1.7 ns at tt), the model lets go
after it, and a release only blocks the model's units until the next falling edge, as in the circuit. The bench's
coverage check also asked for an adoption with CMP_LO high, which these closed-loop steps never reach, since VOUT is
back above VOUT_LOW by the adopting edge; that case stays with the controller's own check in tests/ctrl. The
model's undershoot is still 27.1 mV deeper than the transistors' at tt (86.5 against 59.4 mV), against 25 mV: its
FVF, a linear loop fitted to the block run, carries 11.7 mA 10 ns after the edge where the transistors carry
19.8 mA, and before the droop path the first coarse add, about 100 ns later, set both undershoots.

Follower loop with no unity crossing
------------------------------------

At slow_hot and 20 mA the super source follower's return ratio peaks at -0.6 dB and never reaches unity. The pm
bench's crossing measure then failed, and with it every margin of that run, so the FVF, error amplifier, sensor and
shift margins had no value there either. A loop whose return ratio stays below unity cannot ring, so the bench now
prints the follower's peak and takes its margin as 180 degrees in that case.

Quiescent-current operating point at slow_cold
----------------------------------------------

With the droop path in the core and the routed controller in transistors, the iq bench's operating point at
slow_cold failed to converge: gmin stepping, source stepping and the transient operating point all stopped. At tt
it converged only by source stepping. The controller's supply now rises from 0 in the first 50 ns while reset is
held, as at power-up, so the operating point is found with the controller unpowered, and it then converges at
slow_cold by source stepping.

CI longer than its aim
----------------------

The clean-clone `.ci/run` of commit 9dab7c6 took 95 minutes on 8 cores against an aim of 30 minutes, 90 of them
in `signoff run`. In that run's records VOUT at 0.5 mA had settled by 1 us on step_up, within 0.02 mV, and after
the edge the code stopped moving within 1.6 us at every corner. On step_down the code had settled by 1.95 us, it
stayed at 0 from 13 ns after the falling edge, and VOUT's mean over the last 0.5 us differed by at most 0.09 mV
between runs ending at 5 and at 6 us. step_up's edge therefore moved 20 clock periods earlier, to 1.045 us at the
same clock phase, and its run ends at 4.5 us instead of 7 us, which also shortens the model bench's transistor
run. step_down ends at 5 us instead of 6 us. Runs of the shorter decks at the four corners moved no figure by more
than 0.09 mV, 1 ns or 0.004 in the ring ratio.

The 20 mA benches still start from reset, and the settling of the code before their first edge sets much of
their length (return_step, partial_step, step_down_freeze and forced_code). On return_step at slow_cold the code
settles 1.85 to 1.95 us after each return, which sets its 2.5 us gap. A start from the searched code loaded
through FORCE was not built, since acc's search drives the code from sources in place of the controller, so the
code would have to come from a separate search run before each transient. Start-up at slow_cold and 20 mA last
moves its code at 6.1 us, so its 8 us run was kept.

XSPICE lowers ngspice's truncation-error tolerance trtol from its default of 7 to 1 in any deck with A devices, so
every co-simulated transient held its local error seven times tighter than the other decks. The configuration now
sets xtrtol to 7, which XSPICE keeps. In single runs of step_up at tt on the shared machine this took 223 s and 19498
points in place of 314 s and 30493 points, and moved the undershoot by 0.04 mV and the ring ratio by 0.001. With
reltol 1e-3 as well in the co-simulated decks, step_up at tt took 150 s, and the clean-clone run of commit 9cf50b6
spent 2294 s in the specification. In that run step_up at fast_hot stopped at 1.255 us on a too small time step,
during the limit cycle of the note "Release and droop path in turn at fast_hot". The same deck ran through with
either tolerance alone, so the co-simulated decks keep reltol 1e-4. reltol 1e-3 in every deck also failed the
operating point of one of ten mismatch samples of acc at slow_cold and 1.08 V. KLU stopped step_up's operating
point on a too small time step. Without gmin stepping, step_up's operating point took 4.2 s in place of 9.8 s,
but 12 of acc's 20 mismatch operating points at slow_cold then failed. Neither was kept.

The clean-clone `.ci/run` of commit 91cf754 took 68 minutes, 3265 s of it in the specification against 4852 s for
commit 9dab7c6, and it is still more than twice the aim.

ngspice's own statistics of step_up at tt show where a co-simulated run spends its time. Of 238 s of analysis,
201 s went to loading the matrix, which evaluates the kit's PSP transistors, and 20 s to factoring it, over 75326
iterations and 23500 time points. Half of the 19498 accepted points lay within a few nanoseconds of a clock edge
at steps under 50 ps, where the comparators regenerate, and most of the others ran at the 0.5 ns largest step
that tran 0.5n sets. A faster linear solver cannot shorten such a run, and KLU in the iq deck stopped on a too small
time step at 29.6 ns. The co-simulated decks and iq now let the step grow to 1 ns, which stays below the
controller's delay of 2.0 ns, and the flow's floor for that delay is 1.1 ns. step_up at tt then took 203 s in place
of 243 s with 15580 points, its undershoot moved by 0.03 mV and its ring ratio from 1.133 to 1.120. A 2 ns step
took 194 s and moved the ring ratio to 1.072, so it was not kept. iq at tt took 612 s in place of 644 s and read
295.37 uA in place of 295.36 uA. The droop decks had held 0.1 ns steps and now take at most 0.5 ns. The droop
bench at tt took 40 s in place of 106 s, and its hysteresis moved by 0.015 mV, its delay by 16 ps and its unit
interval by 11 ps.

Against the run of commit 91cf754, the clean-clone run of these decks moved the overshoot by at most 0.4 mV, the
ring ratio at fast_hot from 2.07 to 2.01, the model's undershoot error from 27.1 to 27.2 mV and the droop units'
interval at slow_cold from 4.14 to 4.11 ns. step_down at slow_cold counted four releases in place of three. The
new one follows a let-go of the release of 1.1 ns at 3.141 us, before MPA's first burst, and release_edges was
already pending there.

At 0.5 mA start-up leaves the code at 0, and VOUT's mean over 5.5 to 6 us lay within 0.07 mV of its mean over 7.5
to 8 us at the four corners, so those runs now end at 6 us. The start-up time moved by at most 2 ns.

The code search started three units below its estimate, which mostly lands on the count that the search keeps, so
it spent four operating points climbing. It now starts one unit below. acc kept the same counts and figures at tt
and in two mismatch samples at slow_cold and both VIN, with 6 operating points in place of 8 at tt and 7 in place
of 9 at slow_cold, where the four runs took 43 s in place of 53 s. A dc sweep over the count, each point starting
from the last one's solution, was tried in place of single operating points. One unit more failed Newton's
iteration from the previous solution even with 400 iterations, ngspice fell back to gmin stepping at every point,
and the sweep took longer than the operating points did. Gates that ramp between counts did not help. It was not
kept.

The clean-clone `.ci/run` of commit 8c8c136 took 48 minutes, 2508 s of it in the specification and 220 s in the
planted faults, against 3265 s and 619 s for commit 91cf754. The faults had waited on the droop bench, whose four
corners a fault runs one after another. The bench runs summed to about 319 minutes of one core against 414, so
the run is still half as long again as the aim.

A FORCE-loaded start was tried on a copy of step_down at tt, outside the project's benches. Sources held the array
gates at the searched code of 36 units from the operating point, with 20 mA from the start, until 240 ns. FORCE
rose after the reset and loaded the same code at the falling edge of 200 ns, and the controller's outputs then took
over the gates. The code held at 36 units, no release fired, and VOUT's mean lay 0.57, 0.23 and 0.10 mV below its
settled value over 0.3 to 0.5, 0.5 to 0.7 and 0.7 to 0.9 us. With the load edge at 1 us the overshoot read 80.5 mV
against 78.9 mV from reset, the settling 0.19 us against 0.19 us and the hold error 5.39 mV against 5.39 mV. The
start saves about 1.5 us before the first edge of each 20 mA run, about 70 s at tt, against about 50 s for the
code search that it needs, and it does not shorten the gaps between return_step's and partial_step's pulses,
which the code's settling after each return sets. Over the 17 runs of step_down, step_down_freeze, return_step,
partial_step and line the saving comes to about 6 of the 319 minutes of one core at tt's rates, so it was not
built.

iq averages over 0.6 to 0.8 us and its run ends at 0.8 us. In a run to 1.2 us at tt its four-period mean settled
after the reset with a time constant of about 0.2 us, and the window at 0.6 to 0.8 us read 0.14 uA below the one
at 1.0 to 1.2 us, while the same window read 0.14 uA apart in runs that ended at 1.0 and 1.2 us. iq at tt took
10.3 minutes on the shared machine in place of about 11.

The clean-clone `.ci/run` of commit bae35b5 took 50 minutes, 2619 s of it in the specification and 289 s in the
planted faults, with the single-event runs (eight runs, 38 minutes of one core), pass_fall and a sixth fault
added. Its bench runs summed to about 337 minutes of one core. The gaps of return_step and partial_step were not
shortened with the release that sheds: in a return_step run at slow_hot of commit cae941b the code still moved
until 7.95 us after the return at 5.7 us, within the 2.5 us gap. The aim of 30 minutes is not met.

The clean-clone `.ci/run` of commit 9d50b1b took 57 minutes, 2896 s of it in the specification and 339 s in the
planted faults. step_up and step_down run once more each at fast_hot with VIN at 1.08 V, pm four more times at -40
C with VIN at 1.32 V, sat_top at every corner and both VIN (10 minutes of one core), and step_up ends at 5 us
instead of 4.5 us. return_step and partial_step now run to their ends at every corner. The bench runs summed to
about 375 minutes of one core.

Single-event pulses that clear the code
---------------------------------------

A 1 pC pulse that pulls the pass gate down drove MPA to 78 mA for a nanosecond at tt and 20 mA and lifted VOUT by
60 mV, and X rose through the release's trip 4 to 6 ns after the pulse at every corner. The release lasts about 6 ns, which
is enough to clear the whole code at 20 mA. VOUT then falls until the droop path's units arrive. At slow_hot,
where MPA reaches only 10.5 mA, it fell to 0.489 V (310.7 mV), the droop path took the code to 80 units, and the
code stepped back to 75, not to its 70 before the pulse, since MPA's 0.98 mA there lies inside the dead zone. At
fast_hot the droop path's units took VOUT to 0.937 V and the release and the droop path took turns eight times in
370 ns, as after a load rise there (Release and droop path in turn at fast_hot). At tt three releases fired in
111 ns and the run of commit c0d1444 stopped on a too small time step 162 ns after the pulse. The same run at
0193a1f, whose held gate levels come from plain sources, fired five releases and stopped 263 ns after it. A pulse that pulls the gate up cuts
MPA off, and the FVF's answer overshoots, which fired the release at slow_cold and 20 mA and at tt, slow_cold
and slow_hot at 0.5 mA as well.

With the release that sheds and the error amplifier referenced to ground (commit cae941b, single runs of the
single_event bench at each corner), the release fires once for a few ns after the pulse that pulls the gate down,
no edge sheds, and VOUT moves by 62.7, 71.9, 67.2 and 55.5 mV at 20 mA at tt, slow_cold, fast_hot and slow_hot,
settling within 0.032 us. MPA rings up to about 5 mA after the pulse at tt, the controller adds one fine unit 43
ns after it, and MPA then rests at 1.93 mA against 2.38 mA before, both inside the dead zone. So the code ends one
unit above its value before the pulses at tt and fast_hot, and single_event_code stays pending there.

The bench starts from the searched code. d_cosim runs its Icarus simulation once in an ngspice process, and a
second analysis, with or without a reset between, finds the controller gone, so the code search runs as a deck of
its own (bench/search.sp) before the transient, and measure/single_event.py passes the count in. Behavioural
sources first held the array's gates at that count, but they read the coarse count 6 as 7 at 69 units, so the
slow_hot run at 20 mA started with ten units too many, MPA cut off and the release firing every 22 ns. Plain
sources now give the held levels, and every count from 0 to 96 was checked against its gates and FORCE_CODE.

A release that clears the code
------------------------------

The release detector cleared the whole code asynchronously, so a release of a few ns (a single-event pulse
pulling the pass gate down), a line ramp or a load that fell only partly left the whole load to MPA, which
reaches only 10 to 16 mA at some corners. return_step undershot 278.5 mV at slow_hot. The controller now keeps
the code through a release, which rel_n still gates off in the analog while it is asserted, and sheds one coarse
unit, or half the fine count at coarse 0, at each falling edge that sees the release after an edge that also saw
it. return_step now undershoots 75.1 mV at tt and 131.8 mV at slow_cold (commit 0e50e7a, controller delay
2.1 ns), and 98.5 mV at fast_hot and 118.1 mV at slow_hot (commit fa3f649, 2.3 ns).

A flag set while the release is asserted and cleared at each edge would stay set through an edge that a 3 ns
pulse straddles, so the edge after it would see the release too and shed a unit. An edge therefore sees the
release when it is asserted at the edge or has risen since the edge before, which tests/ctrl/wavdrop_ctrl_check.sv
checks for widths of 3 to 400 ns at five phases.

The first shedding controller halved the fine count at coarse 0 down to nothing. Under FREEZE, step_down_freeze
at tt shed 36 units to one fine unit, whose 0.5 mA the light load takes, so the release stopped firing and
freeze_code_clear read 1 against 0 (commit 0e50e7a). A shed now clears a fine count below four units, which MPA
carries at every corner, and the run ends at code 0 with an overshoot of 78.8 mV (commit fa3f649).

A load that falls only partly fires the release in bursts. At 20 to 17 mA at tt the array's excess lifts VOUT
for 50 ns until MPA is cut off, the release gates the array, MPA takes the load and lets the release go within
4 to 7 ns, and the array's return fires it again about 20 ns later. The bursts are seen at successive edges, and
the second edge that sees them sheds one coarse unit, 150 ns after the load fell, after which they stop. partial_step then undershoots 66.9 mV at tt
(controller delay 2.0 ns) and 89.0 mV at slow_cold, against 58 and 63 mV with the clearing release, and 53.3 mV
at fast_hot and 78.0 mV at slow_hot (commit fa3f649, 2.3 ns), against 70 and 100 mV, where MPA reaches only 9.8
and 10.5 mA.

A full release sheds over several releases
------------------------------------------

One coarse unit a shed protects a load that fell only partly, but a load that falls from 20 to 0.5 mA needs
several sheds. The first release holds X high for about 110 ns and sheds once. When it lets go, the array
returns with the code left, cuts MPA off again and fires a new release within 5 to 10 ns, and every edge then
sheds until the array's current is below the load. step_down at tt (commit 0e50e7a, controller delay 2.0 ns)
fires 4 releases over 310 ns from a code of 36 units, and at slow_cold 6 releases over 460 ns from 65 units,
against one with the clearing release. The overshoot stays at 78.9 and 90.1 mV, and the settling grows from
0.19 to 0.37 us at tt and from 0.33 to 0.51 us at slow_cold. Commit fa3f649 (2.3 ns) gives the same counts and
overshoots, with 0.34 and 0.51 us of settling. A larger shed, such as half the coarse count when
the release is asserted at both edges, would take fewer releases, but it takes 10 mA at once at slow_hot, where
return_step's load comes back 200 ns after the release. It was not built, and release_edges stands in
signoff/pending.

The shed does not end the releases after a load rise
----------------------------------------------------

step_up at fast_hot still fires 9 releases over 440 ns with the shedding controller (commit 0e50e7a, controller
delay 2.0 ns), and its undershoot, settling and ring ratio are those of the clearing controller. The code stays
at 0 through all of them. The droop path's coarse units, 8 to 9 mA each there, lift VOUT to 0.84 to 0.94 V and
fire the release 14 to 16 ns after the path re-arms, and the release clears the droop latches in ldo_droop and
the controller's synchroniser before the second falling edge can adopt them. The controller has no unit to keep
or shed, so the fix must come from the droop path (fewer units while VOUT recovers, or latches that a release
gates and does not clear), and rise_release_edges stays in signoff/pending.

The line ramp still swings VOUT
-------------------------------

line at tt moves VOUT by 228.9 mV with the shedding controller (commit 0e50e7a, controller delay 2.1 ns), against
223 mV with the clearing one. A rerun of commit fa3f649 with the release, the code and both currents saved (2.3 ns)
shows the cause. As VIN rises from 1.08 V the array's current grows from 17.8 to 25 mA at code 5/5 and cuts MPA
off, and from 3.29 us the release fires in bursts about 18 ns apart. Each burst gates the array, VOUT falls to
0.76 V, and the array's return lifts it to 0.89 V. CMP_HI and the sheds take the code to 2/7 by 3.9 us, and VOUT
settles. As VIN falls back the array's current falls below the load, the droop path adds coarse units, and their
overshoot fires the release, which clears them, as after a load rise. That rerun stopped with "timestep too
small" at 6.21 us, 131.9 mV from VOUT's start by then. line_step is a stretch row and stays in signoff/pending.

A longer controller delay stops step_up at fast_hot
---------------------------------------------------

The shedding controller's routed netlist has a longer slowest clock-to-output path than the clearing one, from a
coarse register through two placement buffers and the thermometer decode to coarse_on. The flow gives 2.068 ns
on commit 0e50e7a and 2.289 ns on commit fa3f649, against 1.997 ns before, and build/ctrl/cosim_delay.inc rounds
them up to 2.1 and 2.3 ns. With 2.1 ns, step_up at fast_hot stops at 1.0657 us with "timestep too small", 21 ns
after the load edge and before any release, and the clearing controller's image stops at the same time with the
same delay. With 2.3 ns it stops at 1.3641 us. partial_step at tt stops at 3.154 us with 2.1 ns, and runs
through with 2.0 ns (commit 0e50e7a) and 2.3 ns (commit fa3f649) to the same figures. step_up at fast_hot runs through with 2.0 ns (a manual rerun
of the signoff deck with only the delay changed), and its figures above come from that rerun. The cause in the
solver was not found. With the error amplifier referenced to ground as well (commit cae941b), startup at
fast_hot and 20 mA stopped the same way at 2.136 us with 2.3 ns and ran through with 2.0 and
2.5 ns, and step_up at fast_hot ran through with 2.3 and 2.5 ns. scripts/ctrl_flow.sh now rounds the flow's
delay up to the next 0.5 ns, 2.5 ns for 2.289 ns, which keeps the co-simulation's delay above the routed
netlist's. A delay that lands on a value the transients have not run at may still stop a run.

Error amplifier referenced to ground
====================================

The notes below were met while the error amplifier's output was referenced to ground (design review, findings 18
and 19). The figures are single-bench runs (`signoff sim`) at commit bfa77e1 unless a note names the state before
it, with the power stage extracted and the other blocks schematic.

Supply path through the error amplifier
---------------------------------------

The amplifier's second stage was a PMOS common source from VIN with its Miller capacitor to its gate, and its
first stage's output was referenced to VIN by the PMOS mirror, so above the crossover VG1 followed VIN one for
one. PSR at 100 kHz and 20 mA was 16.0, 11.5, 18.3 and 11.8 dB at tt, slow_cold, fast_hot and slow_hot. A copy of
the psr deck gave each block its own supply source and read VOUT's share of each at 100 kHz, tt and 20 mA (power
stage extracted, its devices assigned to the FVF, the shift replica, the array units and their drivers by name).

.. list-table::
   :header-rows: 1

   * - Path
     - Before, commit 1993688
     - After, commit bfa77e1
   * - error amplifier
     - 0.127
     - 0.0007
   * - array units
     - 0.029
     - 0.0097
   * - MPA's source
     - 0.025
     - 0.0056
   * - FVF, buffer, shift replica and their biases
     - 0.025
     - 0.0053
   * - divider (X_REF at 0.35 VIN)
     - 0.0074
     - 0.0016
   * - bias
     - 0.0054
     - 0.0010
   * - array drivers, release, sensor, comparators, clock, droop path
     - 0.0001
     - 0.0001
   * - whole, as a vector sum
     - 0.159 (16.0 dB)
     - 0.013 (37.7 dB)

The first stage is now folded. The NMOS pair drives PMOS cascodes over an NMOS mirror, so its output sits one
NMOS Vgs above VSS, and the second stage is an NMOS common source with the Miller capacitor to its gate and a
PMOS load biased from a diode to VIN. The amplifier draws 19.4 uA at tt against 19.7 uA before.

The amplifier's path alone then fell to 0.002, but the other paths set 27.0, 24.0, 28.8 and 19.7 dB at the four
corners, the array's units above all, whose gates sit at VSS, so that their current follows VIN. All of those
paths enter inside the amplifier's loop, which divides them by its gain at 100 kHz. The Miller capacitor went
from 7.35 to 1.6 pF, which puts the crossover at 1.9 to 3.7 MHz and gives 37.7, 33.5, 39.9 and 30.8 dB. The psr
bench now prints the shares of MPA's source, the array and the rest (psr_pass_db, psr_array_db, psr_core_db),
since those two have pins of their own. They read 45.1, 40.3 and 53.1 dB at tt and 41.0, 33.0 and 51.5 dB at
slow_hot.

The old amplifier's mirror also left a systematic offset. Its output o1 sat 0.11 V below the mirror's diode, and
VOUT settled at 0.7946 V in the psr bench at tt and 0.7895 V at slow_hot. With the folded stage it settles at
0.8001 and 0.8000 V.

Folding sources at the edge of saturation
-----------------------------------------

The first folded stage took the cascodes' bias 45 mV below the sources' bias, across 31 kohm of rppd. The sources
then sat 0.16 V from VIN, at the edge of saturation, and took a third of the pair's signal current, so the stage
gave 33 uS against the pair's 52 uS, and the crossover fell from 0.67 to 0.45 MHz. 150 kohm of rhigh now holds
0.19 V between the two biases.

FVF margin and VG1's capacitance
--------------------------------

With the folded amplifier and no other change, the FVF's margin at 0.5 mA fell from 52.3 to 49.9 degrees at tt and
from 35.2 to 30.1 at slow_cold, and the buffer's from 42.4 to 37.7 at tt. VG1 is M1's gate, and the second stage
alone did not hold it still at the FVF crossover. 1 pF from VG1 to VSS, ground-referenced like the rest, raised
the FVF to 51.2 degrees or more at 20 mA and 56.7 or more at 0.5 mA at every corner (pm_fvf is met), and the
buffer's own loop to 59.4 degrees or more at 0.5 mA (fast_hot's printed figure aside, below) and to 149.7 degrees
or no unity crossing at 20 mA.

With the crossover raised, the zero resistor sets the amplifier's margin at fast_hot and 0.5 mA, where the
crossover is highest. At 7.8 kohm it kept 51.7 degrees with a 1.8 pF capacitor. At 23 kohm the amplifier's gain
at the FVF crossover, gm R, took the FVF's margin at 0.5 mA to 44.7 degrees at fast_hot and 48.6 at tt. It is
15.6 kohm, with 61.7 degrees at fast_hot and 0.5 mA.

Ripple from the threshold multiplexer
-------------------------------------

With the crossover at 3 MHz step_up at tt showed 5.5 mV of ripple at 10 MHz once the code had settled, against
1.0 mV before. The threshold multiplexer moves thr by 0.22 V at every other falling edge, and its charge kicked
fb by 10 to 15 mV through the string, which the faster amplifier passed to VG1. A 200 kohm and 1 pF filter on the
amplifier's reference input changed nothing, since the kick does not come through VREF, and was not kept. 3 pF from
VOUT to fb and 1 pF from fb to VSS divide as the string does, so the loop sees no new pole, and the ripple is
0.83 mV.

Buffer margin printed a turn away
---------------------------------

At fast_hot and 0.5 mA the pm bench prints -291 degrees for the buffer's own loop. Its return ratio has a notch
near 150 kHz, 76 dB down, where the unwrapped phase turns by half a turn, and at the 25.5 MHz crossing the phase
stands at -471 degrees, whose principal value -111 degrees is a 69 degree margin, with no crossing of -180 degrees
while the gain is above one. bench/margin.inc adds 180 degrees to the unwrapped phase, so the row reads the
wrapped figure. A margin taken from the principal value would also turn a loop that is past -180 degrees into a
stable one, so the bench was left as it is and pm_buffer stays pending with the figure.

VG1 clamp while X is railed
---------------------------

When MPA cannot carry the load, X falls to VSS and the amplifier winds VG1 up towards VIN, where it was held until
the load was carried again, and MPA then stayed fully on through the whole wind-down. ldo_clamp is a short PMOS
from VG1 to VSS with its gate at X and its body at VG1. It takes the second stage's pull-up once VG1 stands more
than its Vsg above X, so VG1 stops about 0.25 to 0.37 V above its DC level at tt, slow_cold and slow_hot and not at
VIN, and once VOUT rises again M1 conducts at once and the FVF takes control. The first clamp was one finger of M1,
whose Vsg at the pull-up's current (0.39 V at fast_hot) lies 60 mV below VG1's level there. At fast_hot MPA reaches
only 9.8 mA, X can rail for the few ns before the droop path's units arrive, and that clamp would have pulled M1 on
against MPA. The clamp is now 2 by 0.5 um, 70 mV above VG1's level at fast_hot. A copy of the line deck at tt, with
the first clamp and before fb's capacitors, recorded X and VG1. X came down to 56 mV with VG1 at 0.36 V, where
neither clamp conducts, and VG1 stayed between 0.31 and 0.39 V. VOUT moved 74.8 mV there, and 79.0 mV in the line
run of commit 9f2e0d2, against 223 mV before. A copy of the return_step deck at slow_hot, commit 9f2e0d2, recorded
them too. With the load back 50 ns after the release X fell to 1 mV, while the hold kept VG1 between 0.36 and 0.48
V, so VG1 stood at most 0.43 V above X, below the clamp's 0.62 V there, and VOUT's undershoot was 269.5 mV against
278.5 mV before. No run has yet shown the clamp conducting, since in none did X stay railed after the hold ended.

Model's error amplifier without its zero
----------------------------------------

The model bench at tt of commit 9f2e0d2 gave a model undershoot of 92.1 mV against the transistors' 60.5 mV (86.5
against 59.3 mV before). The model's amplifier is one pole taken from the loop's DC gain and crossover. The
transistors' amplifier has a zero from its 15.6 kohm resistor near 6 MHz, so within a step's first tens of ns it
answers VOUT's dip at once, with a gain of about 0.8 from VOUT to VG1. The model with that proportional term added
by hand (0.5 and 0.8) undershot by 73.2 and 64.6 mV on the same parameters. The block run does not measure the
term yet, so the model is unchanged and model_undershoot stays pending.

Droop trip during start-up at fast_hot
--------------------------------------

At fast_hot and 0.5 mA the droop path trips once during start-up (commit cae941b, startup bench), where it had
never tripped before the error amplifier was referenced to ground. VOUT overshoots to 0.835 V at 1.8 us while VIN
still ramps, MPA falls to 0.16 mA, and VOUT sags to 0.734 V at 2.08 us, below the trip at 0.745 V, before MPA
comes back. The start-up time is 2.23 us. The run at 20 mA counts one trip as well, and tt, slow_cold and slow_hot
count none. droop_trips_startup stands in signoff/pending, and no fix was tried.

Follower headroom at the top of the dead zone
---------------------------------------------

The sat bench judged the buffer at 0.5 mA and at 20 mA with the searched code, where MPA rests near 2.4 mA. With
the code at 0 and a load just under the I_hi threshold, MPA carries 2.96 mA at fast_hot and VIN 1.08 V, a state
the regulator holds at DC, and the follower mf kept 48.7 mV beyond saturation against 50 mV. mpd's hundredth of
MPA's current flows through mfb, so mfb's gate d rises with MPA's current while X falls with it. The sat_top bench
now finds that load by bisection at every corner and both ends of VIN.

mfb widened from 8 to 10 um gave the follower 69.5 mV there, but the FVF's margin at slow_cold and 20 mA fell from
51.2 to 49.9 degrees, as its crossover rose from 45.0 to 47.0 MHz. At 9 um, with the shift copy's pull-down at
4.5 um, the follower keeps 59.8 mV and the FVF 50.5 degrees at slow_cold (52.8 at tt). The follower's sink gives
up 9 mV at fast_hot, VIN 1.32 V and 0.5 mA, where the buffer keeps 72.9 mV. These figures are single-bench runs
with the power stage extracted.

Load rise at fast devices, 125 C and VIN 1.08 V
-----------------------------------------------

With fast devices at 125 C and VIN at 1.08 V, MPA carries at most about 15 mA after the 0.5 to 20 mA step, so the
droop path carries the rest, six coarse units of about 3.7 mA. They lift VOUT to 0.85 V and cut MPA off, X rises
and the release fires before the controller has adopted any of them. The release cleared the droop latches and
the synchroniser, gated the array and blocked the droop path until the next falling edge, so MPA was left alone
with the load, VOUT fell again and the cycle repeated every 50 to 100 ns. On step_up the undershoot reached 286
mV, VOUT then rested near 0.94 V with a release every 100 ns and the code at 2 fine units, and ngspice stopped on
a too small time step at 4.31 us. A run of the same step in another harness ended with the code shed to 0 while
latches 1 to 5 stayed on: a latch lets go only once its own code bit is on, and the controller adopted code OR
droop only up to its first gap. step_down, whose 20 mA start goes through the same step, overshot 194 mV with a
hold error of 19.7 mV. These runs are step_up and step_down at fast_hot with VIN at 1.08 V, power stage extracted.

The controller now takes the droop units that are on as the first release after a falling edge rises, and the next
edge holds them in the code together with its own. A shed takes one unit from what the code and those units hold,
and the count of units held runs to the highest, so a gap is filled. The first version counted releases with one
toggling flop, which missed two releases within one period: the code took the six units at the first edge, but the
releases that followed every 20 ns went unseen at the next four edges, and only the fifth shed. The releases are
now counted in a two-bit Gray code. With both changes the step undershoots 96.9 mV, settles in 0.22 us with 0.88 mV
of ripple, and ends with the code at 4/7, MPA at 1.54 mA and no droop latch on; step_down overshoots 59.8 mV.

step_up at tt and fast_hot, where no release follows the droop units, gave the same figures with and without the
change (46.1 and 59.0 mV). step_down at the four corners overshoots 70.4, 76.8, 72.1 and 77.9 mV and counts 5,
5, 3 and 5 releases (4, 5, 3 and 4 in the clean-clone run of commit bae35b5). The step at slow_cold now
undershoots 54.0 mV (77.4 mV in that run, mfb at 8 um) and no longer reaches the droop trip, so MPA carries the
whole load and the fine loop takes the code to 6/5 one unit an edge by 3.9 us. step_up now ends at 5 us, which
leaves its ripple window 0.5 us of steady code.

FVF margin at -40 C and VIN 1.32 V
----------------------------------

At -40 C with VIN at 1.32 V the FVF keeps 41.2 deg at ss and 44.6 deg at ff with 20 mA and the code frozen at its
searched value, and 53.2 and 51.0 deg at 0.5 mA (single pm runs, power stage extracted). It crosses at 48.1 and
47.3 MHz, where the slow_cold corner at 1.08 V crosses at 46.1 MHz with 50.5 deg. M1 runs in weak inversion with
its bias set by X across the damping resistor, so the gain into X is close to X over n kT/q. X sits at X_REF,
0.35 VIN, which makes that gain grow with VIN and fall with temperature, about 1.5 times from tt at 1.08 V to
-40 C at 1.32 V.

The pole that the crossover runs into is the buffer's. The super source follower senses its output only through
the 60 kohm shift resistor, so PG's output impedance rises with frequency like an inductor, about C_d rsh / gm_mfb
with C_d the capacitance at mf's drain, and it rings with MPA's gate below the crossover at 20 mA. On the schematic
at ss, -40 C, 1.32 V the FVF kept 36.1 deg at 20 mA.

A 147 ohm rppd in series with M1's source, which degenerates M1 so that the gain into X is set more by the two
resistors, raised the margin there from 53.2 to 66.2 deg at 0.5 mA but only to 45.0 deg at 20 mA (schematic), as
the crossover moved from 48.1 to 44.4 MHz only. An AC load on PG, 2 or 4 kohm to VIN through 1 pF, damped the
ringing but left 43 deg at ff, -40 C, 1.32 V and 0.5 mA (schematic). Neither is in the design.

A capacitor across the shift resistor lets the follower sense PG directly at high frequency. On the schematic at
ss, -40 C, 1.32 V and 20 mA it gave 59.9, 66.9, 71.5 and 76.7 deg with 0.1, 0.2, 0.35 and 1 pF, while the
follower's own loop, opened at p1, fell from 84 deg with 0.1 pF to 29 deg with 1 pF. With 0.15 pF alone the
extracted stage kept 48.6 deg at ff, -40 C, 1.32 V and 0.5 mA, where the error amplifier's zero resistor passes
part of VOUT to VG1 near the FVF's crossover, so the amplifier's 1 pF output capacitor went to 1.5 pF, which gave
58.2 deg there (2 pF gave 65.0 deg but left the amplifier's own loop 52.6 deg at fast_hot and 0.5 mA). With
1.5 pF, the bypass at 0.1, 0.15 and 0.2 pF kept at least 52.2, 55.5 and 57.8 deg at 20 mA with ss and ff devices
at -40 C and 1.32 V. With 0.1 pF, drawn beside the shift resistor, the pm bench at the sixteen crossings of VIN and
temperature that ``make crossings`` runs gave at least 52.2 deg for the FVF and 55.8 deg for the error amplifier
(single runs, power stage extracted).

step_up at slow_cold then depended on the bypass's size. There MPA reaches about 19.9 mA with X at the sink's edge
and VOUT near 0.75 V, so VOUT sags slowly towards CMP_LO's threshold after the step. In the clean-clone run of
commit 9d50b1b and with 0.1 pF, VOUT is 746.6 mV at 1.145 us, CMP_LO's coarse unit comes at the edge at 1.153 us,
VOUT peaks at 840 to 842 mV and the code settles at 3.90 us. With 0.15 and 0.2 pF VOUT sat 0.6 and 1.3 mV higher
there, no coarse unit came at that edge, VOUT peaked at 862 and 847 mV, and the code settled at 4.45 and 4.35 us,
too late for step_up's 5 us record to hold its ripple window. Which path the step takes at slow_cold turns on
about 1 mV of VOUT at one evaluation, in this circuit as well.

The clean-clone run of the 0.1 pF circuit (commit 7abad94, with step_up lengthened to 6 us) did not pass. ngspice
stopped with a time step too small on step_up and step_down at fast_hot with VIN 1.08 V (1.25 and 0.39 us) and on
startup at tt and 0.5 mA (1.36 us), and found no operating point for iq at slow_cold. A crossing run of
step_up at slow_passives_fast with VIN 1.32 V and 0.15 pF had found no operating point either, where the crossing
run before the change had found one. The 6 us record also failed the controller's model bench at tt. The bypass, the 1.5 pF and
the longer record are therefore not in the design, and the rows cold_high_vin_pm_fvf_slow and
cold_high_vin_pm_fvf_fast stand in signoff/pending. ``make crossings`` now runs pm at both ends of VIN and load at
every crossing, fast_hot included, for the next attempt.

The pm bench's core then left out the blocks that wavdrop_core places on the FVF's nodes, the release detector's
pair and the clamp on X and VG1, the comparators and the droop path on VOUT's taps, and the clock buffer. With
them in place the FVF kept 49.7 deg at slow_cold and 20 mA, where the bench had printed 50.5 deg, and 39.9 deg at
ss, -40 C and VIN 1.32 V. pm.sp now builds pm_core from wavdrop_core's own blocks, with the five loop openings as
the only difference, which tests/test_pm_bench.py checks.

Four mends for the margin at slow_cold were run, and none is in the design. pm_fvf stands in signoff/pending.
The figures below are pm, step_up, step_down, release and model runs with the power stage extracted, and the
clamp's Vsg comes from a DC sweep of the device alone.

1. mpd at 21 um in place of 20 um gave 51.3 deg at slow_cold and 20 mA, and the follower kept 57.5 mV at the top
   of its dead zone. But mpd takes some of MPA's drive at the heavy end of the FVF's load line, whose droop at
   20 mA rose from 48.7 to 51.8 mV in the model's block run at tt. The real-number model then undershot 81.5 mV
   on step_up at tt against the transistors' 47.2 mV, an error of 34.3 mV where it had been 30.3 mV, so that
   listed miss grew by more than a tenth. step_up at slow_cold undershot 66.5 mV, as MPA reached only about
   19.5 mA and VOUT sagged below the droop trip, and at slow_hot 119.0 mV against the project's goal of 120 mV.
2. Most of the blocks' load on X is the release pair's gate. At 0.18 um long in place of 0.5 um the pair gave
   50.6 deg, and at 0.25 um 50.3 deg, but the shorter pair has more gain. The release's hysteresis at fast_hot
   fell from 34.1 to 24.4 and 26.6 mV, and step_down at fast_hot counted five and six releases where it had
   counted three (release_edges, a listed miss). With the hysteresis mirror at 1 um in place of 0.8 um the
   0.18 um pair kept 29.0 mV and still counted six.
3. The release pair at 0.35 um with the clamp at 1 um long, whose gate to source capacitance couples X onto VG1
   and damps the loop, gave 50.3 deg and three releases at fast_hot, but seven at tt, where step_down had
   counted five.
4. The clamp alone at 2 um long gave 50.7 deg and kept three releases at fast_hot. But its Vsg at 10 uA rose
   from 0.51 to 0.65 V over the corners to 0.75 to 0.90 V, so that VG1 could wind about 0.25 V further while X
   rails, which is what the clamp is there to stop. It was not carried further.

Two more attempts at -40 C and VIN 1.32 V were made with the whole core on the FVF's nodes. An RC from X to M1's
gate, 250 fF in series with 80 kohm, lowers M1's gain into X near the crossover. Drawn beside the damping resistor
and extracted, it gave at least 51.9 deg for the FVF and 54.2 deg for the error amplifier at both loads at the
four corners and at -40 C with VIN at 1.32 V. The FVF then answered the load step more slowly. step_up at
fast_hot undershot 69.1 mV where it had undershot 59.0 mV, VOUT fell below the droop trip, the droop path added
three coarse units, VOUT rose to 0.86 V and the release fired four times on the load rise, against none
(rise_release_edges). The capacitor alone, at 100 fF, took the margin at 0.5 mA to 47.4 deg at fast_hot and
43.3 deg at ff, -40 C, 1.32 V.

The bypass across the shift resistor, 100 fF without the error amplifier's 1.5 pF, gave 51.6 deg at ff, -40 C,
1.32 V and 0.5 mA and 53.3 deg at ss, -40 C, 1.32 V and 20 mA, and left the error amplifier's margins as they
were. step_up at fast_hot then undershot 60.7 mV and fired no release, but MPA's ring ratio after the last code
change rose from 0.177 to 0.217, against 0.2 (mpa_ring_ratio). These runs held the bypass as an ideal capacitor
in the core's netlist. Neither measure is in the design. Each one that raised the margin at -40 C and 1.32 V also
deepened the first dip at fast_hot, which a transient of the FVF alone at code 0 gives as 58.4 mV without a change,
60.3 mV with the bypass and 69.5 mV with the RC.

Release just after a falling edge during a load rise
----------------------------------------------------

The controller kept the droop units that were on as the first release after a falling edge rose, but the array
carried them again only from the next falling edge, where the code took them. The release had cleared the
latches, so until that edge MPA carried the load alone. step_up lands its load 5 ns before a falling edge, and with
fast devices at 125 C and VIN at 1.08 V its release rose 41 ns after the next edge, 9 ns before the one that took
the units. With the load edge 4.5 ns after a falling edge, six droop units lifted VOUT to 0.847 V and the release
rose 0.7 ns after the next edge. MPA alone, at about 16 mA, then let VOUT fall to 0.521 V, 279.5 mV below its
level before the step, and the edge that took the units sent VOUT to 0.925 V (step_up at fast_hot, VIN 1.08 V,
power stage extracted).

The controller's coarse outputs now carry the units kept at a release from the moment it rises, so the array
keeps them until the edge that holds them in the code. The release still gates the whole array while it is high.
VOUT then moves between about 0.78 and 0.84 V with a release every 20 ns until that edge, and the edge after it
sheds one unit. Over eleven load edges spread across one clock period in 5 ns steps, the step undershoots 96.9 to
97.4 mV, settles in 0.13 to 0.25 us with at most 0.96 mV of ripple, and leaves MPA at 1.54 or 2.71 mA with no droop
latch unheld (single step_up runs at fast_hot, VIN 1.08 V, power stage extracted). step_down at the same corner
overshoots 69.5 mV, against 59.8 mV before. The clean-clone run of commit 83affff gives the same figures for the
low_vin rows at 4.5, 9.5 and 24.5 ns, and every other figure of the sign-off corners as before, except the routed
controller's slack and iq at fast_hot, 424.0 uA against 424.3.
