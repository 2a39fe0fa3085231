# Wavdrop

Wavdrop is a hybrid low-dropout regulator macro for IHP SG13G2. It makes a 0.80 V rail for a digital core from
a VIN of 1.08 to 1.32 V, at 0.5 to 20 mA of load and from -40 to 125 C. A flipped-voltage-follower (FVF) pass
stage answers every load step at once. A clocked array of 16 fine and 8 coarse PMOS units then takes over the
DC current, until the pass device MPA is back in a dead zone below its set current of about 2 mA. Below that
load the array stays idle. A droop path adds coarse units within the clock period while VOUT is below 0.745 V,
and the controller adopts them at its next edges. A SystemVerilog controller holds the code, and test pins freeze it, force it and
read it back.

The power stage (MPA with its replica, M1, the buffer, the sink and damping, the shift replica and the switch
array with its drivers) is drawn by a klayout.db script from the kit's PCells, checked by DRC and LVS and
extracted, and every bench simulates that extracted netlist. The other blocks are hand-written schematics. The
controller is co-simulated through d_cosim, and has been placed and routed by the kit's stock OpenROAD flow. A
real-number SystemVerilog model of the whole regulator takes its parameters from block runs at the same corner.
Every row of the specification runs at tt, slow_cold, fast_hot and slow_hot, with mismatch where a row asks for
it. The FVF's phase margin is measured with MPA's gate in place and every block of the core on the FVF's nodes.
It is missed by 0.3 deg at slow_cold and 20 mA and by about 10 deg at -40 C with VIN at 1.32 V. The rows not yet
met stand in signoff/pending with their figures.

doc/datasheet.rst is the datasheet.

## Block diagram

```
 VIN ─┬──────────────────┬───────────────────────────┬────────────────────────────┐
      │                  │                           │                            │
   ldo_bias          ldo_array                  MPA  │  MPr (1:500)            ldo_cmp x3
   beta multiplier   16 fine + 8 coarse x 10     ▲   │   │                     StrongARM + latch
   with start-up     units, NAND drivers         PG ◄┼── mpd (1:100)          CMP_I  (PMOS input) ◄── thr
                         │ ▲ rel_n               │   │  ldo_isense ── S ───► CMP_LO (NMOS input) ◄── tap_lo, VREF
                         │ │                     │   │                       CMP_HI (NMOS input) ◄── tap_hi, VREF
 VOUT ◄──────────────────┴─┼─────────────────────┴───┘                                │
   │    M1 (gate VG1) ── X ── sink, damping      buffer ◄── X, shc                     ▼
   │          ▲             │                       ▲                    wavdrop_ctrl (SystemVerilog)
   │          │             │                     shc                    code, dead zone, test pins
   │          │             │    ldo_shift: slice of MPA at 2 mA held at 0.8 V,     fine[15:0], coarse[7:0],
   │          │             │    half-scale buffer copy with its input at X_REF     thr_hi_sel
   │          │             └──► ldo_release (X against X_REF + 0.125 VIN) ──► rel_n (array off), rel
   ├─► ldo_divider: tap_hi, fb, tap_lo, thr_hi, droop_tap, thr_lo from VOUT; X_REF, release_ref from VIN
   ├─► ldo_droop: droop_tap against VREF ──► coarse units within the period, droop_on[7:0] to the controller
   │         fb ──► ldo_ea ◄── VREF (RC filtered), held for about 1 us of rel
   │                  └──► VG1 ◄── ldo_clamp (PMOS, gate at X)
```

## Results

The figures below come from the clean-clone `.ci/run` of commit 83affff with an empty HOME on 8 cores (`signoff run
signoff/wavdrop.toml`), whose circuits are those of the last commit. The pm rows come from the clean-clone run of
commit 8f4e761, whose pm bench holds every block of the core on the FVF's nodes. The controller is co-simulated
through d_cosim. Every figure is extracted for the power stage (wavdrop_power as drawn, its fingers joined by `make
extract`) and schematic for the other blocks, which are not drawn yet. tt is at 1.20 V and 27 C, slow_cold at ss,
1.08 V, -40 C, fast_hot at ff, 1.32 V, 125 C and slow_hot at ss, 1.08 V, 125 C, unless the row sets VIN. Where a row
has two values they are the row's two conditions in the order given. Every row not met stands in signoff/pending
with its figures.

| Row (bench) | Limit | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|
| main_vout, settled VOUT error (step_up) | at most 24 mV | 2.7 mV | 2.5 mV | 3.1 mV | 2.8 mV |
| main_set_current, MPA after the array took over (step_up) | 1.0 to 3.5 mA | 2.40 mA | 2.28 mA | 2.37 mA | 2.14 mA |
| vout_accuracy_light, 0.5 mA, mean -/+ 3 sigma of 10 samples, both VIN (acc) | -24 to 24 mV | -4.4 to 5.3 mV | -4.9 to 5.6 mV | -4.0 to 5.1 mV | -4.5 to 5.0 mV |
| vout_accuracy_heavy, 20 mA, as above (acc) | -24 to 24 mV | -4.4 to 5.3 mV | -4.9 to 5.6 mV | -4.0 to 5.1 mV | -4.5 to 5.0 mV |
| undershoot, 0.5 to 20 mA (step_up) | at most 180 mV | 46.1 mV | 54.0 mV | 59.0 mV | 114.3 mV |
| settle_up (step_up) | at most 2 us | 0.12 us | 0.27 us | 0.24 us | 0.07 us |
| ripple at 20 mA (step_up) | at most 10 mV | 0.8 mV | 2.1 mV | 1.4 mV | 0.5 mV |
| overshoot, 20 to 0.5 mA (step_down) | at most 180 mV | 70.4 mV | 76.8 mV | 72.1 mV | 77.9 mV |
| settle_down (step_down) | at most 2 us | 0.31 us | 0.43 us | 0.24 us | 0.47 us |
| headroom_m1, VIN 1.08 and 1.32 V (sat) | at least 50 mV | 231 and 143 mV | 272 and 182 mV | 182 and 97 mV | 199 and 110 mV |
| headroom_buffer (sat) | at least 50 mV | 126 and 246 mV | 59 and 209 mV | 74 and 73 mV | 88 and 217 mV |
| headroom_sink (sat) | at least 50 mV | 232 and 317 mV | 263 and 355 mV | 169 and 256 mV | 184 and 269 mV |
| headroom_top_m1, code 0, MPA at the top of its dead zone, VIN 1.08 and 1.32 V (sat_top) | at least 50 mV | 311 and 221 mV | 330 and 240 mV | 289 and 203 mV | 284 and 195 mV |
| headroom_top_buffer (sat_top) | at least 50 mV | 122 and 230 mV | 109 and 260 mV | 60 and 133 mV | 95 and 202 mV |
| headroom_top_sink (sat_top) | at least 50 mV | 225 and 307 mV | 262 and 345 mV | 160 and 237 mV | 180 and 259 mV |
| pm_fvf, 0.5 and 20 mA (pm) | at least 50 deg | 65.8 and 51.1 deg | 58.2 and 49.7 deg, missed | 59.4 and 61.1 deg | 73.6 and 67.6 deg |
| pm_ea, 0.5 and 20 mA (pm) | at least 50 deg | 73 and 81 deg | 80 and 85 deg | 61 and 75 deg | 71 and 80 deg |
| startup, 0.5 and 20 mA (startup) | at most 5 us | 2.42 and 2.18 us | 3.64 and 2.44 us | 2.29 and 2.11 us | 2.84 and 2.83 us |
| iq (iq) | at most 300 uA | 296.1 uA | | 424.0 uA (iq_fast_hot, stretch, missed) | |
| array_monotonic, smallest step of 5 samples, VIN 1.20 V (array) | at least 0 | 561 uA | 495 uA | 680 uA | 438 uA |
| array_unit_match, worst of 5 samples, VIN 1.20 V (array) | at most 25 % | 6.0 % | 4.6 % | 7.5 % | 4.9 % |
| array_full_code, VIN 1.08 V (array) | at least 20 mA | 30.8 mA | 26.4 mA | 38.2 mA | 24.1 mA |
| psr at 100 kHz, stretch (psr) | at least 30 dB | 37.7 dB | 33.6 dB | 40.0 dB | 30.9 dB |
| line_step, stretch (line) | at most 24 mV | 63.8 mV, missed | | | |
| model_undershoot, model less extracted transistors on step_up (model) | at most 25 mV | 30.3 mV (model 76.4, transistors 46.1 mV), missed | | | |
| ctrl_bench, failed checks of the controller's bench around the model (ctrl) | 0 | 0 | | | |
| ctrl_reset, unknown output bits after reset, RTL and routed netlist (ctrl_reset) | 0 | 0 | | | |
| ctrl_route, routing violations of the controller (ctrl_flow) | 0 | 0 | | | |
| ctrl_setup and ctrl_hold, worst slack at the flow's slow and fast corners, 5 % derate (ctrl_flow) | at least 0 ns | 17.31 and 0.134 ns | | | |

The project's own rows:

| Row (bench) | Limit | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|
| undershoot_goal (step_up) | at most 120 mV | 46.1 mV | 54.0 mV | 59.0 mV | 114.3 mV |
| mpa_ring_ratio (step_up) | at most 0.2 | 0 | 0 | 0.18 | 0 |
| droop_unheld, droop latches on at the end of step_up that the code does not hold (step_up) | 0 | 0 | 0 | 0 | 0 |
| release_edges (step_down) | exactly 1 | 5, missed | 5, missed | 3, missed | 5, missed |
| rise_release_edges (step_up) | 0 | 0 | 0 | 0 | 0 |
| release_off (step_down) | at most 4 ns | 0.40 ns | 0.62 ns | 0.30 ns | 0.60 ns |
| release_hysteresis (release) | 10 to 40 mV | 24.0 mV | 14.7 mV | 34.1 mV | 31.1 mV |
| pm_shift, replica loop, 0.5 and 20 mA (pm) | at least 50 deg | 79 and 79 deg | 83 and 83 deg | 72 and 69 deg | 78 and 79 deg |
| pm_sensor, 0.5 and 20 mA (pm) | at least 50 deg | 89 and 90 deg | 90 and 90 deg | 88 and 90 deg | 102 and 94 deg |
| pm_buffer, the follower's own loop, 0.5 and 20 mA (pm) | at least 50 deg | 57.6 and 180 deg | 68.2 and 180 deg | -291.2 deg (a turn away from 68.8), missed, and 134.5 deg | 62.0 and 180 deg |
| droop_trip (droop) | 735 to 755 mV | 742.7 mV | 741.2 mV | 745.6 mV | 743.2 mV |
| droop_hysteresis (droop) | 2 to 10 mV | 8.5 mV | 5.4 mV | 12.6 mV, missed | 2.9 mV |
| droop_delay, 10 mV/ns (droop) | at most 8 ns | 5.7 ns | 7.2 ns | 4.9 ns | 6.4 ns |
| droop_unit_interval (droop) | 2.5 to 4.5 ns | 2.86 ns | 4.15 ns | 2.27 ns, missed | 3.84 ns |
| droop_current (droop) | at most 10 uA | 4.0 uA | 2.3 uA | 8.0 uA | 4.5 uA |
| droop_trips_iq and droop_trips_startup at 0.5 mA (iq, startup) | 0 | 0 and 0 | 0 and 0 | 0 and 1, missed | 0 and 0 |
| shift_x_err_nominal, VIN 1.08 and 1.32 V (shift) | -30 to 30 mV | -11.6 and -11.2 mV | -10.4 and -9.7 mV | -18.0 and -21.5 mV | -20.6 and -21.1 mV |
| shift_x_err, mean -/+ 3 sigma of 10 samples, both VIN (shift) | -30 to 30 mV | -45.8 to 17.2 mV, missed | -33.4 to 11.7 mV, missed | -69.1 to 16.9 mV, missed | -49.9 to 4.1 mV, missed |
| pg_reach, VIN 1.08 V (reach) | at least 24 mA | 16.6 mA, missed | 22.0 mA, missed | 10.3 mA, missed | 11.0 mA, missed |
| cmp_decision_time (cmp) | at most 5 ns | 0.58 ns | 0.92 ns | 0.46 ns | 0.95 ns |
| cmp_preamp_gain (cmp) | at least 5 | 6.8 | 7.1 | 5.4 | 4.8, missed |
| return_undershoot and return_overshoot (return_step) | at most 180 mV | 49 and 71 mV | 107 and 78 mV | 62 and 72 mV | 112 and 79 mV |
| partial_undershoot and partial_overshoot (partial_step) | at most 180 mV | 46 and 55 mV | 61 and 62 mV | 32 and 59 mV | 60 and 59 mV |
| pass_fall_overshoot, 10 to 0.5 mA with the code frozen at 0 (pass_fall) | at most 180 mV | 28.4 mV | 24.2 mV | 35.0 mV | 44.8 mV |
| single_event_excursion, 1 pC, 0.5 and 20 mA (single_event) | at most 180 mV | 61.6 and 61.9 mV | 55.9 and 72.7 mV | 73.9 and 69.7 mV | 62.9 and 54.9 mV |
| single_event_settle, 0.5 and 20 mA (single_event) | at most 2 us | 0.10 and 0.02 us | 0.15 and 0.02 us | 0.12 and 0.02 us | 0.12 and 0.02 us |
| single_event_code, 0.5 and 20 mA (single_event) | 0 | 0 and 1, missed | 0 and 0 | 0 and 1, missed | 0 and 0 |
| idle_code (step_up) | 0 | 0 | 0 | 0 | 0 |
| forced_code_current, VIN 1.08 V (forced_code) | at least 20 mA | 30.8 mA | 26.4 mA | 38.1 mA | 24.0 mA |
| freeze_overshoot (step_down_freeze) | at most 180 mV | 70 mV | 79 mV | 72 mV | 78 mV |
| freeze_code_clear (step_down_freeze) | 0 | 0 | 0 | 0 | 0 |
| low_vin rows, fast_hot with VIN at 1.08 V, step_up's load 4.5, 9.5 and 24.5 ns after a falling clock edge: undershoot, settle_up, ripple, MPA set current, overshoot, settle_down, droop_unheld (step_up, step_down) | 180 mV, 2 us, 10 mV, 1.0 to 3.5 mA, 180 mV, 2 us, 0 | | | 97.4 mV, 0.25 us, 1.0 mV, 1.54 to 2.71 mA, 69.5 mV, 0.33 us, 0 | |
| cold_high_vin_pm_fvf, -40 C, VIN 1.32 V, 0.5 and 20 mA, slow_cold with VIN 1.32 V and fast_hot at -40 C (pm) | at least 50 deg | | 51.2 and 39.9 deg, missed | 54.5 and 42.6 deg, missed | |
| cold_high_vin_pm_ea, as above (pm) | at least 50 deg | | 83 and 87 deg | 74 and 83 deg | |

The iq bench also runs at slow_cold and slow_hot for the droop trip count (228.4 and 283.7 uA there, which no
row judges), and the line bench at tt only. forced_code_exit is 0 at every corner. The comparators' mismatch row (cmp_decisions_mismatch, 12
samples) runs at tt only and makes no wrong decision there.

The datasheet's plots of load step, start-up, FVF loop, array and supply rejection come from the records of the
same run, plotted by the first five commands of `make datasheet-plots` with SPEC_RUN set to that run's spec
folder, and doc/step_up_tt.png from its step_up record at tt by the plot command of `make step`. The light-load
plot and doc/limit_cycles.rst are from the model of commit afe7219, before the droop path, and have not been made
again.

![Load step at typical](doc/model_step_tt.png)

doc/model_step_tt.png is the step_up run at tt (power stage extracted) of that run's model bench, with the
real-number model on the same step, plotted by scripts/plot_datasheet.py. The load rises from 0.5 to 20 mA in 10 ns
at 1.045 us. MPA takes the whole load at once, and VOUT falls to 0.754 V 10 ns after the edge, just above the
droop path's trip, so at tt the droop path does not act and MPA carries the load alone. The fine count then rises
one unit a clock from 1.15 us, with a carry to the coarse count at fine 16, until the sensor reads MPA below I_hi,
and the code holds still at 36 units from 2.90 us on, with MPA at 2.4 mA. The model's FVF answers the edge more
slowly, so its first dip is deeper (76.4 mV against 46.1 mV) and crosses the droop trip, and its droop units and
their adoption bring it to the same code by 1.95 us.

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | 1.08 to 1.32 V, for the analog blocks, drivers and controller |
| VPASS | supply | MPA and its replica, tied to VIN on the chip |
| VARRAY | supply | the array units, tied to VIN on the chip |
| VSS | ground | |
| VOUT | output | 0.800 V, 0.5 to 20 mA, 1 nF with 0.1 ohm ESR outside the macro |
| VREF | input | 0.600 V from the chip's reference, 10 kohm source, no DC load |
| CLK | input | 20 MHz at VIN levels |
| RST_N | input | asynchronous reset of the controller, active low |
| FREEZE | input | holds the code; a release still sheds |
| FORCE | input | loads FORCE_CODE on each falling clock edge while high |
| FORCE_CODE[8:0] | input | coarse count [8:5] (0 to 8) and fine count [4:0] (0 to 16), clamped |
| TEST_MODE | input | masks the release while a tester holds VOUT; its fall clears the code |
| CODE[8:0] | output | the code, in FORCE_CODE's format |

VPASS and VARRAY are separate pins so that the benches can read MPA's and the array's currents.

## Design

The analog blocks are ngspice subcircuits in ip/, one block a file, on sg13_lv devices, rppd and cmim, with
junction areas on every MOSFET. The blocks outside the power stage carry estimated wire loads on the nets that
matter. The power stage carries none, since its wiring comes from the extraction.

| Block | Contents |
|---|---|
| ldo_fvf | MPA (2000 um), replica MPr (one 4 um finger, N = 500), common-gate M1, sink and 5.6 kohm damping at X, super source follower driving PG with a 60 kohm shift set by ldo_shift, its long follower sinks on their own bias nlong, capacitor-coupled class-AB pull-up fed through a 1/62 copy of MPA, adaptive load mpd on PG |
| ldo_shift | two-finger slice of MPA held at 0.8 V by a degenerated amplifier, half-scale copy of the buffer with its input at X_REF; its output shc sets the shift sinks of the copy and of the main buffer |
| ldo_array | 16 fine units and 8 coarse units of ten fine-unit instances, NAND drivers of the controller's bit and rel_n |
| ldo_isense | loop holding the replica drain at VOUT through a PMOS follower, replica current into 63.6 kohm at S |
| ldo_ea | NMOS input pair of 16 um2 a device folded through PMOS cascodes onto an NMOS mirror, NMOS second stage with its Miller capacitor to its gate and 1 pF on its output VG1, so that VG1 is referenced to VSS; held by hold |
| ldo_clamp | short PMOS from VG1 to VSS with its gate at X, which stops VG1 one Vsg above X while X is railed |
| ldo_divider | rppd string from VOUT with the window, feedback and threshold taps, capacitors that hold the feedback tap in the string's ratio, rhigh string from VIN for X_REF (0.35 VIN) and the release threshold (0.475 VIN), RC filter on VREF, threshold multiplexer |
| ldo_cmp | NMOS-input (ldo_cmp_n) and PMOS-input (ldo_cmp_p) StrongARM comparators with a static preamplifier and a latch |
| ldo_release | NMOS pair comparing X with the release threshold, with hysteresis from a copy of X's branch current while asserted, test-mode mask, rel and rel_n, and hold, which follows rel for about 1 us |
| ldo_droop | two-stage comparator on a VOUT tap at 0.8054 VOUT against VREF, an arm flop set at a falling edge with VOUT above the trip, and eight units in thermometer order, each waiting an RC delay for the one below and driving its coarse unit with the code's bit |
| ldo_bias | beta multiplier with rppd and start-up branch |
| ldo_clk | clock buffer for the comparators and the controller |
| wavdrop_power | ldo_fvf, ldo_shift and ldo_array, the drawn block |
| wavdrop_core | the analog top |

MPA's gate PG follows X through the super source follower, less a shift across a 60 kohm rppd. ldo_shift sets
that shift. Its slice of MPA is held at 0.8 V and carries 8 uA, MPA's 2.0 mA set current scaled by width, and
its half-scale copy of the buffer has X_REF at its input. The amplifier adjusts the copy's shift sink until the
copy drives the slice at that current, and the same control, shc, drives the main buffer's shift sink. X then
sits at X_REF whenever MPA carries its set current, at every corner and VIN, and the shift follows VIN at once.
X_REF is 0.35 VIN, and ldo_release trips when X rises 0.125 VIN above it, which no DC state reaches.

The controller (rtl/wavdrop_ctrl.sv) acts on the falling clock edge. RST_N clears the code at once. A release, the
rel_n gate of every driver, turns the array off in transistors for as long as it is asserted, without waiting for
the controller, and the code stays. An edge sees the release when it is asserted there or has risen since the edge
before, counted in a Gray code so that two or three short releases within one period are seen, and an edge that
sees it after one that also did sheds one coarse unit from those that the code and the droop path hold, or halves
the fine count at coarse 0 and clears it below four units, ahead of FORCE and FREEZE. A single-event pulse of a few
ns thus sheds nothing, a load release that holds X high for about 100 ns sheds once, and a release that keeps
firing sheds at every edge. Otherwise CMP_HI removes a coarse unit (a fine unit at coarse 0), CMP_LO adds a coarse
unit while MPA was last above I_hi and no block after a shed is running, and the fine loop steps on CMP_I against
I_hi (2.75 mA) and I_lo (1.00 mA), with a carry to fine 7 and a borrow to fine 9. The counts saturate at 0/0 and
8/16.

The droop path (ldo_droop) watches VOUT continuously. Below 0.745 V it turns on the first coarse unit that the code
does not hold, and one more each 2.3 to 4.2 ns while VOUT stays below. The interval is meant to let at most one unit
land after VOUT has recovered, but at fast_hot the comparator lets go 4.9 ns after VOUT rises through its trip, so
two units can land after it. With VIN at 1.08 V there, six units of about 3.7 mA land on a 20 mA step. Each unit's
drive is the OR of its code bit and its droop latch, and the latch lets go only when the code bit is on, so the
hand-over is make before break. The controller takes the latches through a two-flop synchroniser on the falling edge
and adopts them into the coarse count, with no CMP_LO addition in that cycle. A release clears the latches and
blocks new ones until the first falling edge after it ends. The controller keeps the units whose latches are on as
the first release after a falling edge rises and drives them on the array at once, and the next edge holds them with
the code's own, so a release during a load rise sheds one unit from them instead of leaving MPA alone with the load.
The count of units held runs to the highest, so a latch above a unit that a shed dropped is still adopted. FREEZE,
FORCE and TEST_MODE disarm the path, and it arms again at a falling edge with VOUT above the trip. Start-up can
still trip it, as signoff/pending records. It draws 2.3 to 8.0 uA.

doc/design_review.rst holds the reviews of the plan and of its revision, doc/failures.rst the design failures met
so far, and doc/crossings.rst the crossing runs.

## Layout

layout/wavdrop_power.py draws wavdrop_power into build/gds/wavdrop_power.gds (`make layout`, run with the kit's
Python that has the klayout module). It places the kit's PCells one at a time and draws the straps and vias where
it puts them. There is no router. The analog devices stand in rows, each row with a channel above it that holds
one Metal2 track a net. Every device terminal rises on a Metal3 stub to its net's track, and a spine of Metal3
lines left of the rows joins each net's tracks. The nets of the FVF's fast nodes lie nearest the rows. M1, the
follower, its pull-down, the sink, the damping and shift resistors and the kick capacitor share one row, with the
follower's sinks just below it and its shift sources just above, so that X carries 35 fF of wiring, the
follower's drain d 96 fF and its source p1 97 fF.

| Part | Drawing |
|---|---|
| MPA and MPr | ten rows of 50 fingers of 4 um, each row a dummy, 25 fingers, a lone finger, 24 or 25 fingers and a dummy, all in one orientation; the lone finger of the bottom row is MPr |
| array | ten rows of ten units with a dummy unit at each end; slot c of row r holds gate (c + r) mod 10, so that each coarse unit's ten instances fall in every row and column; a ten-track gate channel under each row |
| buffer and shift replica | the main follower sinks interleaved with their half-scale copies, part for part; the shift sources' main parts in two rows and the copy's in the row above; the shift amplifier's pair side by side; the shift resistors and pull-up resistors of the buffer and its copy side by side in the FVF's row |
| supplies | VPASS and VOUT over the pass device and VARRAY and VOUT over the array, 13 to 14 um of Metal3 each for 25 mA at the kit's 2 mA/um (technology LEF), with Via2 arrays at 0.4 mA a cut; the two VOUT straps are one, and the VARRAY and VOUT straps stand 0.6 um apart (M3.f) |
| wells and ties | an NWell for each body net (VIN, VPASS, VARRAY, VOUT and each follower's source), ties within 20 um of every active |

Every port is labelled on metal in the top cell. pg and pg_pass, shc and shc_copy, and p1 and p1_shift (the
follower's source and the shift resistor's end) are separate ports that the level above joins, so that the pm
bench can open the FVF, shift and follower loops there. pg ends beside the pass
device's gate line for that join.

signoff/wavdrop_power.toml (kind analog) holds the drawn block alone: DRC in the kit's KLayout deck, LVS by Magic
and netgen, capacitance extraction, and the bench power, whose full_code_ma is the array current at full code into
VOUT held at 0.80 V, VIN 1.08 V. The kit's deck checks rules e and f of Metal1 to Metal5 (the wider space beside a
wide line) against the metal's own wide part with a shielded space check, so it does not report a space between two
wide lines. scripts/wide_metal_space.py checks those spaces on the built GDS, with each side's width taken alone,
in `make test` (`make layout-check`), and signoff/pending holds the deck's gap as a tool row. Magic writes each
finger as a device of its own, 1153 transistors where the schematic has 240, which would make the transient benches
three to four times slower. `make extract` therefore takes signoff's extraction and joins each transistor's fingers
again with scripts/merge_fingers.py, as the schematic writes them, and signoff/wavdrop.toml names that netlist as
the cell's extraction. signoff checks that it matches the schematic and holds Magic's capacitance. The kit's models
divide the gate fringe capacitance by ng, so the joined netlist has about 0.2 fF less gate capacitance per um of
PMOS width than the finger-by-finger one, as the schematic has.

![wavdrop_power](doc/wavdrop_power_layout.png)

doc/wavdrop_power_layout.png is made from the built GDS by scripts/plot_layout.py (`make layout-plot`). The
block is 58,910 um2 (237.3 by 248.2 um, signoff's figure wavdrop_power.area_um2). From the bottom left up lie
the shift amplifier's capacitor, the resistors outside the FVF, the pull-up and bias row, the follower's sinks,
the FVF's row with M1, the follower, its pull-down, the sink, the shift resistors and the kick capacitor, then
the shift sources, the shift sinks and the bias mirrors. The array lies to the right, under the link channel
that carries pg, VOUT and VSS across, and the pass device above it.

## Verification

Sign-off needs the `signoff` command, which is installed on the build machine and not part of this project.
`signoff run signoff/wavdrop.toml` runs every bench at tt, slow_cold, fast_hot and slow_hot, with fixed-seed mismatch
where a row asks for it, and ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in signoff/pending, which lists each row not met yet with its reason and each part not
built yet.

The benches are plain ngspice decks in bench/. The whole-circuit transient benches run the controller through
d_cosim (step_up, step_down, return_step, partial_step, step_down_freeze, pass_fall, forced_code, startup, line
and single_event), with the routed controller's slow-corner clock-to-output delay rounded up to the next 0.5 ns,
which the flow writes into build/ctrl/cosim_delay.inc (2.213 ns, so 2.5 ns). The quiescent-current bench runs the routed controller as kit-cell transistors (iq), from the flow's
netlist through Yosys's SPICE writer, with the controller's supply rising in the first 50 ns under reset. The DC and AC benches (acc, sat, pm, psr, shift) hold the code at the
driver inputs and search the 20 mA code as the controller settles (bench/search.inc). reach drives the power
stage alone with X held at the sink's edge. The figures that a .meas cannot make come from measure/step.py,
which has its own tests.

The pm bench opens each loop by double injection (bench/loop_gain.inc): a series voltage source and a shunt
current source at a node inside the loop, two AC runs, and every device and wire left on both sides. The FVF is
opened at MPA's gate, the error amplifier at VG1, the sensor at the replica's drain, the shift replica at shc and
the buffer's super source follower at its source p1. The bench's core, pm_core, is wavdrop_core with those five
pairs of nodes apart, so that the release detector, the clamp, the comparators, the clock buffer and the droop
path load the FVF's nodes as they do in the macro, and tests/test_pm_bench.py holds the two netlists equal but for
the openings. tests/test_loop_gain.py runs a two-pole loop of known margin through the same decks.

Five command benches complete the rows. single_event (measure/single_event.py run) searches the code at its load
by operating points in bench/search.sp, since d_cosim runs its Icarus simulation only once in an ngspice process,
and then runs bench/single_event.sp from that code loaded by FORCE, with 1 pC into the pass gate pulling it down
and, 2.5 us later, up. model (measure/model_bench.py) runs the block decks in model/blocks/,
the extracted step_up at tt and the real-number model on the same step, and prints the model's undershoot error.
ctrl (measure/model_blocks.py --controller-bench) runs the same block decks in its own invocation and then the
controller's self-checking bench around the model with their parameters; tests/cases/model_tt.txt is a record of
one such block run, read only by the model's tests and `make ctrl-bench`. ctrl_reset runs the reset test on the
RTL and the routed netlist, and ctrl_flow times the routed controller at the flow's slow and fast corners with a
5 % derate and counts the router's violations.

Six faults are planted, each a patch in tests/faults/ that signoff applies to a copy. shift_amp_inputs_swapped
swaps the shift amplifier's inputs, and shift_x_err_nominal fails. array_unit_half_width enters every array unit
at the width of one of its fingers, in the schematic and the drawing alike, and array_full_code fails; a second
entry aims the same patch at model_fine_unit, the fine unit's current that the model takes from its block run.
carry_borrow_counts_swapped makes the carry load fine 9 and the borrow fine 7, and the controller's bench fails.
shed_on_single_edge sheds at the first falling edge that sees a release, so that a single-event pulse sheds a
unit, and the controller's bench fails. droop_boost_on_high gates the droop comparator's tail boost with the wrong node, so the boost runs while the path
idles, and droop_current fails. pass_drain_vias_missing leaves out the Via2
arrays between the pass device's drain stripes and the VOUT strap, and LVS of wavdrop_power fails.

## Set-up and use

Each command builds what it needs on a fresh machine of this kind:

```
make step             # the typical load step through signoff, and its plot doc/step_up_tt.png
make test             # measurement, model, plot and controller tests
make limit-cycles     # 1 ms light-load records of the model at each corner, outside CI; doc/limit_cycles.rst
make datasheet-plots  # the datasheet's plots, after a whole signoff run and make limit-cycles
make crossings        # the crossing runs, outside CI; results in doc/crossings.rst
make single-event     # single-event pulses of 0.1, 0.3 and 1 pC at each corner and load; doc/single_event.rst
make model-check      # the model beside the extracted transistors on step_up and step_down; doc/model_check.rst
```

`.ci/run` builds, runs the tests, prints signoff/pending and runs `signoff run` on each configuration in
signoff/. It needs nothing from HOME.

A clean-clone `.ci/run` of commit 83affff with an empty HOME took 81 minutes on 8 cores, 77 of them in `signoff run`
(4624 s, of which the specification took 4153 s and the planted faults 452 s), against an aim of 30 minutes. It
ended in SIGNOFF OPEN for wavdrop, with 71 of 83 specification items passed and the other 12 in signoff/pending, the
faults caught 6 of 6, and SIGNOFF PASS for wavdrop_power. The tests passed 215 and 37. The bench runs summed to
about 540 minutes of one core, taken from the run folders' file times while eight runs shared the machine. The
longest are single_event (eight runs, 59 minutes), partial_step (58), iq (four runs, 56), start-up (eight runs, 53),
return_step (51) and acc (80 mismatch operating points that each search the 20 mA code, 46). The 20 mA transients
other than single_event still start from reset rather than from a code loaded by FORCE. doc/failures.rst (CI longer
than its aim) gives what shortened the run and what was tried.
