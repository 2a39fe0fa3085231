Design review
=============

The plan's review found eleven faults before any circuit was drawn, and a second reading of the plan added four
cases. Each row below names the failing case, the fix now in the design and the bench or test that covers it. A
row whose cover needs the corners, the layout or the real-number model says so, and its rows stand in
signoff/pending until that work is done.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Current thresholds taken from the bias drift by +/-40 %, so MPA parks above 3.5 mA at fast_hot.
     - thr_hi and thr_lo are taps of the VOUT divider, compared with the replica current across an rppd
       (ldo_divider, ldo_isense).
     - main_set_current in step_up at every corner.
   * - 2
     - serious
     - A fine unit at ff, -40 C, 1.32 V is as large as the dead zone.
     - The unit is sized against the 1.5 mA dead zone (about 0.95 mA there).
     - The array bench prints unit currents at every corner. The crossing run of step_up at ff, -40 C,
       1.32 V is not run yet.
   * - 3
     - serious
     - A full code sized at ss, -40 C gives only 15 to 17 mA at ss, 125 C.
     - The unit is sized for 22 mA at the weaker of the two slow temperatures.
     - array_full_code at every corner. The crossing run at ss, 125 C, 1.08 V is not run yet.
   * - 4
     - serious
     - PG runs from about 0.5 V to 1.05 V over corners, and neither follower alone covers it.
     - Super source follower with a wide NMOS pull-down and a class-AB PMOS pull-up, so PG's floor is one
       NMOS Vgs and PG can rise to VIN.
     - headroom_buffer at every corner and both VIN.
   * - 5
     - moderate
     - An operating point never sees a FORCE code, so DC states would need transients.
     - DC and AC benches hold the code as deck parameters and search the 20 mA code (bench/search.inc).
     - acc, sat, pm and psr; CI wall time in the README.
   * - 6
     - serious
     - A replica with its gate on VG1 goes blind when VG1 winds up.
     - The replica drain is held at VOUT by the sensor's own loop, independent of VG1.
     - sensor.rail_err_pct (VG1 at VIN), sensor_pm_deg in pm, startup at 20 mA.
   * - 7
     - serious
     - FREEZE blocked the release clear, leaving VOUT near 1.19 V after a load drop.
     - A release that lasts sheds the code through FREEZE and FORCE, and the release also turns the array
       drivers off in transistors while it is asserted.
     - The controller's self-checking test (tests/ctrl) and step_down_freeze at every corner.
   * - 8
     - serious
     - Counts without a floor borrowed from 0/0 into a full coarse array.
     - Counts saturate at 0/0 and 8/16, FORCE_CODE is clamped, carry to fine 7 and borrow to fine 9.
     - The controller's self-checking test, and step_up.idle_code_changes (code at 0 for 2 us at 0.5 mA).
   * - 9
     - serious
     - An NMOS-input CMP_I cannot read S near 0.3 V.
     - CMP_I is a PMOS-input StrongARM, the window comparators are NMOS-input.
     - The cmp bench at both ends of each common-mode range, at every corner.
   * - 10
     - serious
     - A release detector on MPA's current and 15 ns to turn the array off leave 176 to 179 mV.
     - ldo_release watches X and switches the array drivers directly through rel_n.
     - step_down.overshoot_mv and step_down.release_off_ns.
   * - 11
     - moderate
     - A coarse unit added during a droop can cut MPA off and start a relaxation cycle.
     - Coarse additions need MPA last above I_hi and wait 32 cycles after a release.
     - The controller's self-checking test. The model's step records are not built yet.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Resolution
     - Covered by
   * - 1
     - The error amplifier winds down during an overshoot, so a load that returns soon after meets a low
       VG1 and VOUT falls by over 300 mV.
     - Fixed. The error amplifier is held while the release is asserted (finding 16).
     - return_step at every corner.
   * - 2
     - The release path through the controller's clear and decoding adds 2 to 3 ns of logic delay that
       the RTL co-simulation does not show.
     - Fixed. ldo_release drives rel_n, which gates every array driver (a NAND of the controller's bit and
       rel_n), so the array turns off without waiting for the controller.
     - step_down.release_off_ns, measured from rel to the array current.
   * - 3
     - A small load decrease clears the whole array, and MPA must then take the whole load from off.
     - A partial decrease that trips the release sheds one coarse unit at each edge that sees it after one that
       also did, and MPA takes only what the array no longer carries.
     - partial_step at every corner.
   * - 4
     - The release clear defeats FORCE when a tester holds VOUT at 0.8 V with the full code forced.
     - Fixed in the logic and the circuit. A test_mode pin masks the release in ldo_release and in the
       controller, and its fall clears the code.
     - The controller's self-checking test and forced_code at every corner.

Review of the revision
----------------------

The first cut failed at both outer corners because the buffer's shift was fixed. The revised plan first held X
at X_REF with a slow servo on the shift current. Its review, given only the requirements and the revised
plan, found the five cases below. The shift is now set by a replica of MPA and the buffer at the set current
(ldo_shift).

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - serious
     - Returning the damping resistor at X to a node at X_REF removes most of M1's bias, cuts the gain into X
       and the FVF crossover to a fifth, and leaves PG unable to reach MPA's 20 mA.
     - The resistor stays returned to VSS. It is 5.6 kohm, 75 uA with X at X_REF, because at 6.7 kohm the FVF
       kept only 49 degrees at slow_cold with the code parked.
     - step_up.undershoot_mv and pm.fvf_pm_deg at every corner, iq at tt.
   * - 13
     - serious
     - A slow servo settled with MPA at 20 mA leaves X 0.13 to 0.18 V above X_REF once the array has taken
       over, at the release trip, and the code cycles.
     - The replica sets the shift, so X returns to X_REF whenever MPA is back at its set current. No slow trim
       is used.
     - step_down, return_step, partial_step and step_down_freeze at every corner; step_up.idle_code_changes;
       shift.x_err_mv with mismatch.
   * - 14
     - serious
     - No single power-up state of a 10 to 50 kHz servo suits both outer corners, and start-up misses 5 us at
       fast_hot.
     - The replica loop crosses near 5 MHz (2.5 MHz at slow_cold) with over 75 degrees and keeps no long
       memory.
     - startup at 0.5 and 20 mA at every corner; pm.shift_pm_deg.
   * - 15
     - serious
     - A 0.24 V line step in 1 us at 20 mA moves PG with VIN while a slow servo removes only 8 to 38 mV, so X
       rises into the release trip repeatedly.
     - The replica follows VIN at once. X_REF and the release threshold are fractions of VIN, so the trip moves
       with VIN too.
     - line.vout_dev_mv at tt, which is missed and pending (264 mV against 24 mV): the ramp raises the
       array's current and cuts MPA off through another path (finding 19 of the review of the built macro).
   * - 16
     - moderate
     - A VG1 clamp 50 mV below its DC level leaves about 205 mV of undershoot when the load returns 300 ns
       after a release at slow_cold.
     - The error amplifier is held for about 1 us after the release asserts, so VG1 keeps its DC level
       through a return within that time, and a hold never outlasts it.
     - return_step at every corner.

Two faults of the revised plan were met in simulation rather than in review. X_REF on a VOUT tap let the copy
hold PG at its set-current level while VOUT was collapsed, so start-up at 20 mA stopped near 30 mV; X_REF is
now 0.35 VIN. The replica amplifier compared the slice's drain with VOUT, a positive feedback around the FVF;
it now compares it with the filtered reference. Both are described in doc/failures.rst.

Review of the built macro
-------------------------

The review of the whole macro, power stage extracted and every row run at three corners, found that some of the
figures met were not the circuit's, and a review of the revised plan added five cases. The findings below are
those that the loop margins, the droop path, the release hysteresis, the fourth corner, the error amplifier
referenced to ground and the release that sheds answer. The figures are from the sign-off run named in the README,
and those of findings 18 and 19 from the single-bench runs in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 17
     - serious
     - The pm bench opened the FVF between PG and MPA's gate and drove the gate from an ideal source, so the
       buffer never saw MPA's gate capacitance, and the margins printed were about twice the circuit's.
     - Every loop of the pm bench (FVF, error amplifier, sensor, shift replica and the buffer's own super
       source follower, opened at its source p1) and of the model's loop block is measured by double
       injection, with every device and wire on both sides. Three attempts on the buffer (doc/failures.rst)
       met the FVF's margin only at the cost of the buffer's headroom or of iq. 1 pF on VG1, with the error
       amplifier referenced to ground (finding 18), restores it: 53.4, 51.2, 62.4 and 69.5 deg at 20 mA.
     - pm at every corner, extracted; tests/test_loop_gain.py runs a two-pole loop of known margin through
       the same injection and margin decks; mpa_ring_ratio in step_up (at most 0.18). pm_buffer prints a
       turn away from its margin at fast_hot and 0.5 mA and is pending.
   * - 18
     - serious
     - PSR at 100 kHz and 20 mA was 16 dB, because the error amplifier's second stage was a PMOS from VIN with
       its Miller capacitor to its gate, so VG1 followed VIN above the crossover (0.127 of the 0.159 of VIN
       that reached VOUT at tt).
     - A folded first stage over an NMOS mirror and an NMOS second stage with the Miller capacitor to its
       gate hold VG1 to VSS (0.0007 of VIN at tt). The crossover is raised to 1.9 to 3.7 MHz, which divides
       the array's and MPA's paths by more, 1 pF holds VG1 at the FVF crossover, and capacitors in the
       string's ratio hold fb against the threshold multiplexer's kick.
     - psr at every corner (37.7, 33.5, 39.9 and 30.8 dB), with the shares of MPA's source, the array and the
       core; pm_ea and pm_fvf at every corner.
   * - 19
     - serious
     - A 0.24 V line ramp at 20 mA cut MPA off, the release cleared 48 units, MPA could not carry the load, the
       error amplifier wound VG1 up, and VOUT fell to 0.532 V on the falling ramp.
     - ldo_clamp, a short PMOS from VG1 with its gate at X, stops VG1 one Vsg above X when X rails, so it no
       longer winds up to VIN. The release keeps the code and sheds one coarse unit at each falling edge that
       sees it after one that also did, so a small excess never leaves the whole load to MPA.
     - line at tt (62.6 mV against 24, pending); return_step and partial_step at every corner, some of whose
       runs stopped on a too small time step (pending).
   * - 20
     - serious
     - With the code at 0 and 20 mA the FVF is out of regulation at DC, so each step's undershoot was set by
       the controller's first coarse add, and the load edge sat on a falling clock edge.
     - ldo_droop adds coarse units within the clock period while VOUT is below 0.745 V, and the controller
       adopts them. The step_up edge is at the worst of ten phases swept at tt.
     - step_up at every corner, slow_hot included, against 180 mV and against the 120 mV goal.
   * - 21
     - moderate
     - At slow_cold the release fired four times in 250 ns on step_down.
     - The release detector has 14.7 to 34.1 mV of hysteresis at X. With the release that sheds, a full load
       fall now takes three to five releases, one shed of a coarse unit each, until the array's current is
       below the load.
     - release.release_hyst_mv and step_down.release_edges at every corner; release_edges is pending.
   * - 22
     - serious
     - A fixed set of droop units sized for ss, 125 C puts 32 to 37 mA into a 20 mA load at the fast
       corners, cuts MPA off and fires the release.
     - One more unit each 2.3 to 4.2 ns while VOUT stays below the trip. At fast_hot the comparator lets go
       4.9 ns after VOUT recovers through its trip, so several units land, VOUT rises, and the release clears
       them before they are adopted, four times after one load rise (nine before the error amplifier was
       referenced to ground). The release that sheds does not end them, because the code holds no unit while
       they fire.
     - step_up at every corner, with its release count (rise_release_edges, pending at fast_hot);
       droop.droop_unit_ns and droop.droop_trip_mv at every corner.
   * - 23
     - serious
     - An asynchronous droop drive that lets go at the clock edge, or before a late adoption, leaves 10 mA
       missing; CMP_LO adds a unit at the same edge; under FREEZE or FORCE adoption never comes.
     - Make before break: each unit's code bit clears its droop drive, adoption goes through a two-flop
       synchroniser on the falling edge, no CMP_LO addition in the adopting cycle, and FREEZE, FORCE and
       TEST_MODE clear the arm state. A release clears the droop's units and blocks new ones until the
       first falling edge after it ends.
     - tests/ctrl/wavdrop_ctrl_check.sv; the controller's bench around the model, with droop units rising
       at 19 leads before a falling edge from 0 to 49.9 ns; droop.droop_release_clear and droop.droop_rearm.
   * - 24
     - serious
     - A 1 pC pulse pulling PG down at 20 mA fires the release for a few ns, the code clears, and the whole
       load lands on MPA.
     - rel_n gates the array only while the release is asserted, and the code sheds only at an edge that sees
       the release after one that also did, so a pulse of a few ns sheds nothing. VOUT moves by at most 74.7 mV
       at 1 pC and settles within 0.15 us.
     - single_event at every corner, 0.5 and 20 mA, from the searched code loaded by FORCE; make single-event
       for 0.1, 0.3 and 1 pC (doc/single_event.rst). single_event_code is pending at tt and fast_hot, where the
       controller adds one fine unit after the pulse.
   * - 25
     - serious
     - iq was 280 uA of 300 at tt, and a 15 uA droop path, the hysteresis and the routed wire load would
       exceed it.
     - The droop path idles on one tail of 0.8 of the bias branch, its second stage drawing only while
       tripped, 2.3 to 8.0 uA over the corners.
     - droop.droop_iq_ua at every corner; iq at tt with the droop path and the routed controller.
   * - 26
     - moderate
     - A fourth corner takes CI from 22.5 to over 50 minutes.
     - The iq run ends at 0.8 us, step_up and step_down end once their figures have settled, the co-simulated
       transients integrate at trtol 7 in place of the 1 that XSPICE sets and take at most 1 ns steps, and the
       single-event runs start from the searched code loaded by FORCE. CI takes 57 minutes with the single-event
       runs and the rows at VIN 1.08 and 1.32 V beyond the corners', against an aim of 30. The other 20 mA benches
       still start from reset.
     - The README gives the wall time of the sign-off run and the sum of its bench times.
   * - 27
     - moderate
     - With MPA at the top of its dead zone, fast_hot, VIN 1.08 V, the follower kept 48.7 mV.
     - mfb is 9 um wide, not 8.
     - sat_top at every corner and both VIN; make crossings.
   * - 28
     - serious
     - At ff, 125 C, VIN 1.08 V a release cleared unadopted droop units, VOUT fell 286 mV, and latches
       stayed unheld.
     - The controller holds the units on at a release, and fills gaps.
     - low_vin rows, droop_unheld; tests/ctrl.
   * - 29
     - serious
     - A release just after a falling edge left MPA alone with the step until the next edge, and VOUT fell
       279.5 mV.
     - The units kept at a release drive the array until that edge.
     - low_vin rows at three phases; tests/ctrl.
   * - 30
     - moderate
     - The pm bench left the core's release, clamp, comparators and droop path off the FVF's nodes, and the FVF kept
       49.7 deg at slow_cold, 20 mA.
     - pm_core is wavdrop_core opened. Four mends failed (doc/failures.rst), and pm_fvf is pending.
     - pm at every corner; tests/test_pm_bench.py.
