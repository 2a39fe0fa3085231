Crossing runs
=============

The specification's ranges allow corners beyond the four of the limits. ``make crossings`` runs the benches there,
outside CI (configuration crossings/wavdrop_crossings.toml). The Results section is an early run of the array,
reach, sat and step_up benches on schematic netlists. The Headroom and Load step sections are runs of this circuit
with the power stage extracted. The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VIN
     - Temperature
     - Resistors and capacitors
   * - tt_cold
     - tt
     - 1.20 V
     - -40 C
     - typical
   * - tt_hot
     - tt
     - 1.20 V
     - 125 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs
   * - slow_passives_fast
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_passives_slow
     - ff
     - 1.32 V
     - 125 C
     - wcs

Results
-------

The figures below are from one ``make crossings`` run made while this release was brought up, after the
buffer was resized for mismatch and before the error amplifier's hold was bounded and the class-AB kick was
limited. They were not rerun with the final circuit.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_hot
     - fast_cold
     - slow_passives_fast
     - fast_passives_slow
   * - array, full code into 0.8 V at the corner's VIN (limit 20 mA at 1.08 V)
     - 24.1 mA
     - 88.7 mA
     - 26.4 mA
     - 77.7 mA
   * - array, fine unit into 0.6 V (against the 1.5 mA dead zone)
     - 0.33 mA
     - 1.07 mA
     - 0.35 mA
     - 0.95 mA
   * - array, coarse over fine
     - 10.0
     - 10.0
     - 10.0
     - 10.0
   * - reach, MPA into 0.62 V with X at the sink's edge (project limit 24 mA)
     - 11.6 mA, sink's edge 218 mV
     - 37.3 mA, 152 mV
     - 24.8 mA, 149 mV
     - 18.4 mA, 221 mV
   * - sat, M1, buffer and sink beyond saturation (limit 50 mV)
     - 186, 85 and 185 mV
     - 159, 269 and 350 mV
     - 255, 37 and 265 mV
     - 101, 62 and 260 mV
   * - step_up, undershoot (limit 180 mV)
     - 430 mV
     - 57 mV
     - 41 mV
     - 75 mV
   * - step_up, settle_up (limit 2 us)
     - 1.21 us
     - 1.66 us
     - 0.32 us
     - 0.89 us
   * - step_up, ripple (limit 10 mV)
     - 1.0 mV
     - 2.8 mV
     - 1.9 mV
     - 2.5 mV
   * - step_up, MPA after the take-over (limit 1.0 to 3.5 mA)
     - 1.99 mA
     - 1.64 mA
     - 2.70 mA
     - 1.39 mA

The array meets its full-code row at slow_hot, the weaker slow temperature, and the largest fine unit
(1.07 mA at fast_cold) stays inside the 1.5 mA dead zone. step_up settles with the code still at every
crossing.

Failures
--------

In the early run, before the droop path, MPA carried at most about 16.6 mA after the step at slow_hot, so VOUT
fell to 0.36 V until the coarse units took over, and the undershoot was 430 mV. The cause is the pass device's
reach, which misses 24 mA at most corners and stands in signoff/pending as pg_reach. slow_hot is now a corner of
the limits, and the droop path carries the step there (README).

At slow_passives_fast the shift source msh keeps only 38.5 mV beyond saturation at 0.5 mA and VIN 1.08 V (the
headroom runs below), because the low resistors of that corner and the slow, cold follower put p1 close to VIN.
It stands in signoff/pending as crossing_sat_slow_passives_fast.

Headroom
--------

The sat and sat_top benches ran at both ends of VIN at the crossings below, with the power stage extracted and
mfb at 9 um, by the commands that ``make crossings`` runs for them (``signoff sim
crossings/wavdrop_crossings.toml sat --corner CORNER --at vdd=1.08,1.32``, and the same for sat_top). sat takes
the worst of 0.5 and 20 mA with the searched code. sat_top holds the code at 0 and raises the load until the
sensor reads MPA at I_hi, the top of the dead zone. The sign-off corners are rows of the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN
     - sat, M1, buffer and sink
     - sat_top, MPA
     - sat_top, M1, buffer and sink
   * - tt_cold
     - 1.08 and 1.32 V
     - 262 / 117 / 257 and 173 / 268 / 348 mV
     - 2.78 and 2.81 mA
     - 330 / 149 / 257 and 240 / 258 / 340 mV
   * - tt_hot
     - 1.08 and 1.32 V
     - 190 / 86 / 176 and 103 / 145 / 262 mV
     - 2.66 and 2.72 mA
     - 286 / 77 / 171 and 198 / 183 / 250 mV
   * - fast_cold
     - 1.08 and 1.32 V
     - 253 / 146 / 258 and 165 / 261 / 345 mV
     - 3.09 and 3.13 mA
     - 330 / 136 / 252 and 239 / 244 / 335 mV
   * - slow_passives_fast
     - 1.08 and 1.32 V
     - 261 / 38 / 260 and 170 / 187 / 349 mV
     - 3.07 and 3.12 mA
     - 326 / 94 / 260 and 236 / 245 / 341 mV
   * - fast_passives_slow
     - 1.08 and 1.32 V
     - 201 / 75 / 172 and 116 / 71 / 248 mV
     - 2.43 and 2.48 mA
     - 296 / 62 / 164 and 210 / 125 / 243 mV

Every device keeps 50 mV except the shift source at slow_passives_fast and 1.08 V, above. The follower keeps the
least at the top of the dead zone, 62 mV at fast_passives_slow and 77 mV at tt_hot, both at 1.08 V.

Load step
---------

step_up ran at both ends of VIN at the crossings below, with its load edge 24.5 ns after a falling clock edge,
where the low_vin rows undershoot most, the power stage extracted, and the controller that drives the units kept
at a release on the array. The command is the one that ``make crossings`` runs for it (``signoff sim
crossings/wavdrop_crossings.toml step_up --corner CORNER --at vdd=1.08,1.32 --at edge=1.0745e-6``). fast_hot at
VIN 1.08 V is a row of the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN
     - Undershoot
     - Settling
     - Ripple
     - MPA set current
     - Releases
     - Ring ratio
   * - tt_cold
     - 1.08 V
     - 72.3 mV
     - 0.07 us
     - 0.74 mV
     - 2.52 mA
     - 0
     - 0
   * - tt_cold
     - 1.32 V
     - 34.0 mV
     - 0.09 us
     - 0.96 mV
     - 2.44 mA
     - 0
     - 0.34
   * - tt_hot
     - 1.08 V
     - 107.6 mV
     - 0.08 us
     - 0.65 mV
     - 1.65 mA
     - 0
     - 17.97
   * - tt_hot
     - 1.32 V
     - 58.5 mV
     - 0.30 us
     - 0.97 mV
     - 2.31 mA
     - 0
     - 0
   * - slow_cold
     - 1.08 V
     - 55.5 mV
     - 0.31 us
     - 2.13 mV
     - 2.28 mA
     - 0
     - 0
   * - slow_cold
     - 1.32 V
     - 31.9 mV
     - 0.10 us
     - 0.75 mV
     - 2.08 mA
     - 0
     - 0.36
   * - slow_hot
     - 1.08 V
     - 114.6 mV
     - 0.07 us
     - 0.46 mV
     - 2.14 mA
     - 0
     - 0
   * - slow_hot
     - 1.32 V
     - 56.5 mV
     - 0.25 us
     - 0.68 mV
     - 2.18 mA
     - 0
     - 0.25
   * - fast_cold
     - 1.08 V
     - 69.5 mV
     - 0.08 us
     - 1.00 mV
     - 2.83 mA
     - 0
     - 0
   * - fast_cold
     - 1.32 V
     - 34.5 mV
     - 0.07 us
     - 1.33 mV
     - 2.62 mA
     - 0
     - 0.32
   * - fast_hot
     - 1.32 V
     - 59.0 mV
     - 0.25 us
     - 1.39 mV
     - 2.37 mA
     - 0
     - 0.18
   * - slow_passives_fast
     - 1.08 V
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
   * - slow_passives_fast
     - 1.32 V
     - 30.8 mV
     - 0.07 us
     - 1.11 mV
     - 2.71 mA
     - 0
     - 0.32
   * - fast_passives_slow
     - 1.08 V
     - 112.5 mV
     - 0.23 us
     - 0.56 mV
     - 1.93 mA
     - 5
     - 0.06
   * - fast_passives_slow
     - 1.32 V
     - 63.6 mV
     - 0.03 us
     - 0.77 mV
     - 1.55 mA
     - 0
     - 0.35

Every crossing but slow_passives_fast at 1.08 V meets the step rows (180 mV, 2 us, 10 mV, 1.0 to 3.5 mA), settles
within 3.3 mV of 0.80 V, and ends with no droop latch on that the code does not hold. At fast_passives_slow and
1.08 V five releases follow the droop units during the rise, as at fast_hot and 1.08 V.

At slow_passives_fast and 1.08 V the step reaches neither the droop trip nor a coarse unit from CMP_LO, so MPA
carries the whole load, about 20.5 mA, and the fine loop takes the code up one unit an edge to 6/3 at 4.30 us.
step_up's 5 us record then leaves its ripple window shorter than 0.5 us, and its post printed no figures. The record
shows 37.8 mV of undershoot and VOUT within 8 mV of its level from 0.12 us after the edge. The earlier run of this
crossing, with the load 5 ns before a falling edge and a controller that drove the kept units only from the next
edge, printed 37.8 mV, 0.11 us and 1.83 mV of ripple. signoff/pending holds it.

The ring ratio exceeds the 0.2 of the project's row at most crossings at 1.32 V and at tt_hot at 1.08 V. At tt_hot
and 1.08 V it reads a ripple of MPA's current of about 45 uA peak to peak with the 100 ns period of the threshold
multiplexer's alternation, which does not decay, and not a ringing of the loop. The records of the other crossings
were not examined for it.

Loop margins
------------

``make crossings`` also runs the pm bench at both ends of VIN and at 0.5 and 20 mA at each crossing (``signoff sim
crossings/wavdrop_crossings.toml pm --corner CORNER --at vdd=1.08,1.32 --at iload=0.0005,0.02``). It has not been
run there on this circuit. Its sign-off rows at -40 C and VIN 1.32 V (cold_high_vin_pm_fvf and cold_high_vin_pm_ea)
are in the README, and the runs of the attempt with a bypass across the shift resistor are in doc/failures.rst.
