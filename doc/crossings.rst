Crossing runs
=============

The specification's ranges allow corners beyond the three of the limits. Each block's shortest bench was run
once at those crossings, outside CI, by ``make crossings`` (configuration crossings/wavdrop_crossings.toml,
schematic netlists). The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VIN
     - Temperature
     - Resistors and capacitors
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
     - 11.4 mA, sink's edge 218 mV
     - 36.1 mA, 152 mV
     - 24.0 mA, 149 mV
     - 20.9 mA, 221 mV
   * - sat, worst of M1, buffer and sink beyond saturation (limit 50 mV)
     - M1 184, buffer 92, sink 187 mV
     - M1 159, buffer 259, sink 350 mV
     - not measured
     - M1 103, buffer 73, sink 261 mV
   * - step_up
     - not measured
     - not measured
     - not measured
     - not measured

The array meets its full-code row at slow_hot, the weaker slow temperature, and the largest fine unit
(1.07 mA at fast_cold) stays inside the 1.5 mA dead zone. The headroom rows hold where they were measured.

Failures and runs not made
--------------------------

The pass device's reach misses 24 mA at slow_hot (11.4 mA) and at fast_passives_slow (20.9 mA), as it does at
tt and fast_hot. Its causes are the sink's saturation voltage when hot and the adaptive load mpd, and it
stands in signoff/pending as pg_reach.

The sat run at slow_passives_fast stopped on an error of an intermediate version of the code search and was
not repeated. The step_up runs at all four crossings ran out of their 30 minutes while the machine also ran
the sign-off, so no step figure was taken at the crossings.
