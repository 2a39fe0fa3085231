Wavdrop datasheet
=================

Description
-----------

Wavdrop is a hybrid low-dropout regulator macro for IHP SG13G2. It supplies 0.80 V to a digital core from a VIN
of 1.08 to 1.32 V, at loads of 0.5 to 20 mA and from -40 to 125 C, with a 1 nF output capacitor of 0.1 ohm ESR
outside the macro.

Control is analog proportional and digital integral. A flipped-voltage follower (FVF) answers every load step at
once through the pass device MPA. A clocked array of 16 fine and 8 coarse PMOS units then takes over the DC
current, until MPA is back inside a dead zone around its set current of about 2 mA. Below about 2.75 mA of
load MPA carries the whole load, and the array stays idle. A replica of MPA at its set current sets the level
shift of the FVF's buffer, so the FVF keeps its headroom at every corner and VIN. A release detector turns the
array off within a nanosecond when MPA is cut off, and holds the error amplifier while it lasts. A droop path
adds coarse units within the clock period while VOUT is below 0.745 V, and the controller adopts them at its
next edges. Test pins
freeze the code, force it from a parallel bus and read it back.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VIN
     - supply
     - 1.08 to 1.32 V, for the analog blocks, the array drivers and the controller
   * - VPASS
     - supply
     - MPA and its replica; tied to VIN on the chip
   * - VARRAY
     - supply
     - the array units; tied to VIN on the chip
   * - VSS
     - ground
     -
   * - VOUT
     - output
     - 0.800 V, 0.5 to 20 mA
   * - VREF
     - input
     - 0.600 V from the chip's reference, 10 kohm source impedance, no DC load
   * - CLK
     - input
     - 20 MHz at VIN levels
   * - RST_N
     - input
     - asynchronous reset of the controller, active low
   * - FREEZE
     - input
     - holds the code while high
   * - FORCE
     - input
     - loads FORCE_CODE on every falling clock edge while high
   * - FORCE_CODE[8:0]
     - input
     - coarse count in [8:5], fine count in [4:0]
   * - TEST_MODE
     - input
     - masks the release detector while high; its fall clears the code
   * - CODE[8:0]
     - output
     - the code, in the format of FORCE_CODE

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VIN
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Load current
     - 0.5 mA
     -
     - 20 mA
   * - Load edge
     - 10 ns
     -
     -
   * - Output capacitor
     -
     - 1 nF with 0.1 ohm ESR
     -
   * - CLK frequency
     -
     - 20 MHz
     -
   * - VREF
     -
     - 0.600 V through 10 kohm
     -

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of commit 83affff (`signoff run signoff/wavdrop.toml`, 8
cores), whose circuits are those of this release, and the phase margins from that of commit 8f4e761, whose pm bench
holds every block of the core on the FVF's nodes. Extracted means that the power stage is simulated as extracted
from its layout and the other blocks as their schematics. Schematic means that the bench holds no drawn block. Model
means the real-number model. tt is at 1.20 V and 27 C, slow_cold at ss, 1.08 V and -40 C, fast_hot at ff, 1.32 V and
125 C, slow_hot at ss, 1.08 V and 125 C, unless the conditions set VIN. Where a cell has two values, they follow the
conditions in the order given.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Conditions (bench)
     - Limit
     - Source
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - VOUT error, settled
     - 0.5 and 20 mA, step_up
     - 24 mV
     - extracted
     - 2.7 mV
     - 2.5 mV
     - 3.1 mV
     - 2.8 mV
   * - VOUT error, mean -/+ 3 sigma
     - 0.5 and 20 mA, both VIN, 10 samples, acc
     - -24 to 24 mV
     - extracted
     - -4.4 to 5.3 mV
     - -4.9 to 5.6 mV
     - -4.0 to 5.1 mV
     - -4.5 to 5.0 mV
   * - MPA set current
     - 20 mA, step_up
     - 1.0 to 3.5 mA
     - extracted
     - 2.40 mA
     - 2.28 mA
     - 2.37 mA
     - 2.14 mA
   * - Undershoot
     - 0.5 to 20 mA in 10 ns, step_up
     - 180 mV
     - extracted
     - 46 mV
     - 54 mV
     - 59 mV
     - 114 mV
   * - Overshoot
     - 20 to 0.5 mA in 10 ns, step_down
     - 180 mV
     - extracted
     - 70 mV
     - 77 mV
     - 72 mV
     - 78 mV
   * - Settling to 8 mV
     - after the step up and down
     - 2 us
     - extracted
     - 0.12 and 0.31 us
     - 0.27 and 0.43 us
     - 0.24 and 0.24 us
     - 0.07 and 0.47 us
   * - Ripple
     - 20 mA, settled, step_up
     - 10 mV
     - extracted
     - 0.8 mV
     - 2.1 mV
     - 1.4 mV
     - 0.5 mV
   * - Return step
     - 20 to 0.5 mA and back, under and over, return_step
     - 180 mV
     - extracted
     - 49 and 71 mV
     - 107 and 78 mV
     - 62 and 72 mV
     - 112 and 79 mV
   * - Partial load fall
     - 20 to 17 and 10 mA and back, under and over, partial_step
     - 180 mV
     - extracted
     - 46 and 55 mV
     - 61 and 62 mV
     - 32 and 59 mV
     - 60 and 59 mV
   * - Load fall carried by MPA
     - 10 to 0.5 mA, code frozen at 0, pass_fall
     - 180 mV
     - extracted
     - 28 mV
     - 24 mV
     - 35 mV
     - 45 mV
   * - Single-event pulse, 1 pC at the pass gate
     - 0.5 and 20 mA, largest excursion, single_event
     - 180 mV
     - extracted
     - 62 and 62 mV
     - 56 and 73 mV
     - 74 and 70 mV
     - 63 and 55 mV
   * - Array off after release
     - step_down
     - 4 ns
     - extracted
     - 0.40 ns
     - 0.62 ns
     - 0.30 ns
     - 0.60 ns
   * - FVF phase margin
     - 0.5 and 20 mA, pm
     - 50 deg
     - extracted
     - 66 and 51 deg
     - 58 and 49.7 deg
     - 59 and 61 deg
     - 74 and 68 deg
   * - EA phase margin
     - 0.5 and 20 mA, pm
     - 50 deg
     - extracted
     - 73 and 81 deg
     - 80 and 85 deg
     - 61 and 75 deg
     - 71 and 80 deg
   * - Start-up to 2 %
     - 0.5 and 20 mA, startup
     - 5 us
     - extracted
     - 2.42 and 2.18 us
     - 3.64 and 2.44 us
     - 2.29 and 2.11 us
     - 2.84 and 2.83 us
   * - Headroom, M1, buffer and sink
     - VIN 1.08 V, worst of 0.5 mA, 20 mA and MPA at the top of its dead zone, sat and sat_top
     - 50 mV
     - extracted
     - 231 / 122 / 225 mV
     - 272 / 59 / 262 mV
     - 182 / 60 / 160 mV
     - 199 / 88 / 180 mV
   * - Headroom, M1, buffer and sink
     - VIN 1.32 V, sat and sat_top
     - 50 mV
     - extracted
     - 143 / 230 / 307 mV
     - 182 / 209 / 345 mV
     - 97 / 73 / 237 mV
     - 110 / 202 / 259 mV
   * - Quiescent current
     - 0.5 mA, clocked, iq
     - 300 uA
     - extracted
     - 296 uA
     - (typical only)
     - 424 uA (stretch, missed)
     - (typical only)
   * - Array full code
     - VIN 1.08 V into 0.80 V, array
     - 20 mA
     - extracted
     - 30.8 mA
     - 26.4 mA
     - 38.2 mA
     - 24.1 mA
   * - Array unit spread
     - worst of 5 samples, array
     - 25 %
     - extracted
     - 6.0 %
     - 4.6 %
     - 7.5 %
     - 4.9 %
   * - Array smallest step
     - 5 samples, array
     - above 0
     - extracted
     - 561 uA
     - 495 uA
     - 680 uA
     - 438 uA
   * - Comparator decision
     - 10 mV overdrive, cmp
     - 5 ns
     - schematic
     - 0.58 ns
     - 0.92 ns
     - 0.46 ns
     - 0.95 ns
   * - Droop trip
     - VOUT falling slowly, droop
     - 735 to 755 mV
     - schematic
     - 742.7 mV
     - 741.2 mV
     - 745.6 mV
     - 743.2 mV
   * - Droop path current
     - armed and idle, droop
     - 10 uA
     - schematic
     - 4.0 uA
     - 2.3 uA
     - 8.0 uA
     - 4.5 uA
   * - PSR, stretch
     - 100 kHz, 20 mA, psr
     - 30 dB
     - extracted
     - 37.7 dB
     - 33.6 dB
     - 40.0 dB
     - 30.9 dB
   * - Line step, stretch
     - 1.08 to 1.32 V, line
     - 24 mV
     - extracted
     - 63.8 mV (missed)
     - (typical only)
     - (typical only)
     - (typical only)
   * - Model undershoot error
     - step_up, model against extracted, model
     - 25 mV
     - model
     - 30.3 mV (missed)
     - (typical only)
     - (typical only)
     - (typical only)

The line step and the quiescent current at fast_hot, both stretch rows, are not met, and neither are the model's
undershoot error and the pass device's reach. MPA carries 16.6, 22.0, 10.3 and 11.0 mA into 0.62 V at VIN 1.08 V
with X at the sink's edge, against 24 mA, and the droop path carries the load step where MPA cannot. With fast
devices at 125 C and VIN at 1.08 V, where MPA carries least, the step undershoots at most 97.4 mV and settles
within 0.25 us with at most 0.96 mV of ripple and MPA at 1.54 to 2.71 mA, over load edges 4.5, 9.5 and 24.5 ns after
a falling clock edge, and the fall overshoots 69.5 mV and settles in 0.33 us (extracted). The FVF's margin is
49.7 deg at slow_cold and 20 mA, and at -40 C and VIN 1.32 V it is 39.9 deg with slow devices and 42.6 deg with
fast devices at 20 mA and 51.2 and 54.5 deg at 0.5 mA, against 50 deg (extracted). signoff/pending holds each of
these with its figures and cause, and doc/failures.rst gives the analysis.

.. figure:: psr.png

   Supply rejection against frequency at 20 mA, code frozen, extracted, at the four corners (psr bench).

Controller
----------

The controller (rtl/wavdrop_ctrl.sv) acts on the falling edge of CLK. The comparators evaluate while CLK is high,
and their latches hold the results through the falling edge, so the array and the selected current threshold
settle for half a period before the next evaluation. The code is a coarse count of 0 to 8 and a fine count of 0
to 16. Each coarse unit carries ten fine units, so the array current is that of (10 x coarse + fine) fine units.
The droop path's unit latches reach the controller through a two-flop synchroniser on the falling edge. A release
clears the synchroniser, and the controller keeps the latches that were on as the first release after an edge rose.
It drives those units on the array from then, and the next edge counts them as held. When the highest unit held by
the code, the synchronised latches or the latches kept at a release lies above the coarse count, the edge adopts it
as the coarse count, keeps the fine count and makes no CMP_LO addition. FREEZE, FORCE and TEST_MODE take precedence,
and a shed takes one unit from the units so held.

.. list-table:: Code register, read on CODE[8:0] and loaded from FORCE_CODE[8:0]
   :header-rows: 1

   * - Bits
     - Field
     - Range
     - Reset
   * - [8:5]
     - coarse count
     - 0 to 8
     - 0
   * - [4:0]
     - fine count
     - 0 to 16
     - 0

In order of priority, each falling edge of CLK does the following:

#. RST_N low clears the code at once and holds it clear. The clear ends through a two-stage synchroniser. The
   edge after a fall of TEST_MODE clears the code too.
#. An edge that sees the release, after an edge that also saw it, sheds one coarse unit from those that the
   code and the droop units hold, or halves the fine count at coarse 0 and clears it below four units, ahead of
   FORCE and FREEZE. After a shed, no coarse unit is added for 32 cycles.
#. FORCE high loads FORCE_CODE, each field clamped to its range. A FORCE that a shed or a clear interrupted
   loads again only after FORCE has been low. FREEZE high holds the code.
#. A droop unit held above the coarse count is adopted, as described above.
#. CMP_HI (VOUT above 0.85 V) removes one coarse unit, or one fine unit at coarse 0.
#. CMP_LO (VOUT below 0.75 V) adds one coarse unit, while CMP_I last found MPA above I_hi and no coarse block is
   running.
#. Otherwise the fine count steps up while MPA is above I_hi (2.75 mA) and down while it is below I_lo (1.00 mA).
   An up step at fine 16 carries to coarse plus one and fine 7. A down step at fine 0 borrows to coarse minus one
   and fine 9. The counts stop at 0/0 and 8/16.

The current threshold stays on the one that tripped and alternates while neither trips. Inside the dead zone the
code holds still.

The release detector's rel_n turns every array driver off in the analog while it is asserted, so the array lets
go within a nanosecond whatever the code. The controller keeps the code through a release and sheds only when
the release lasts. An edge sees the release when it is asserted at the edge or has risen since the edge before,
which a two-bit Gray count of the release's rises tells even after two or three short releases in one period.
A single-event pulse at the pass gate of a few ns is seen at one edge at most and sheds nothing. A pulse of
20 to 45 ns at 20 mA can lift VOUT enough, once the array returns, to fire the release again in the next
period, which then sheds once (model, ctrl bench at tt). A load that
falls to light load holds X high for about 100 ns, and its release sheds at the second edge. While the array's
return fires the release again within each period, every edge sheds, so a full load release sheds the code
down to the light load. One coarse unit a shed keeps a load that fell only partly, or a rise of VIN that fires
the release, from being left to MPA alone, which reaches only 10 to 16 mA at some corners.

A release sheds under FREEZE as well, because a held code that the load no longer takes would keep the release
asserted. A release that sheds under FORCE interrupts it, and the code is not loaded again until FORCE has been
low, for the same reason. A release that sheds nothing leaves FREEZE and FORCE as they were. A release that is
still asserted when TEST_MODE falls is seen at the next edge, which the fall of TEST_MODE clears.

.. list-table:: Test modes
   :header-rows: 1

   * - Pins
     - Mode
     - Use
   * - FREEZE high
     - code held
     - a release still sheds
   * - FORCE high
     - code loaded from FORCE_CODE each cycle
     - array current against code, with VOUT driven from outside
   * - TEST_MODE high
     - release detector masked, in the analog detector and in the controller
     - a forced full code with VOUT held by a tester; the fall of TEST_MODE clears the code
   * - RST_N low
     - code cleared and held clear
     -

The controller is implemented by the kit's stock OpenROAD flow (scripts/ctrl_flow.sh, set up in
flow/wavdrop_ctrl/) at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.
The flow's results, timed by the ctrl_flow bench in its own sessions with the routed
parasitics, are below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Routing violations
     - 0
   * - Worst setup slack, slow corner
     - 17.31 ns
   * - Worst hold slack, fast corner
     - 0.134 ns
   * - Clock-to-output delay, slow corner
     - 2.21 ns (2.5 ns in the co-simulation)
   * - Self-checking bench around the model (ctrl)
     - 0 failures
   * - Reset test, RTL and routed netlist (ctrl_reset)
     - 0 unknown output bits

Typical performance
-------------------

The plots are made by scripts/plot_datasheet.py and scripts/plot_step.py (`make datasheet-plots`). The
load step, start-up, FVF loop, array and supply rejection plots are from the records of the clean-clone CI run of
commit 9d50b1b. The
light-load plot is from `make limit-cycles` on the model of commit afe7219, before the droop path, and has not
been made again.

.. figure:: model_step_tt.png

   Load step from 0.5 to 20 mA at tt, extracted transistors and the real-number model. The transistors' dip
   stays above the droop trip, MPA carries the load, and the fine count rises one unit a clock until MPA is back
   at its set current. The model's deeper dip trips its droop path, whose units the controller adopts.

.. figure:: startup_tt.png

   Start-up at tt with 20 mA, VIN ramped from 0 to 1.20 V in 2 us, extracted.

.. figure:: fvf_loop_tt.png

   FVF loop gain and phase at tt, extracted, opened by double injection at MPA's gate, at 0.5 mA and at 20 mA
   with the array carrying the load above MPA's set current.

.. figure:: array_code.png

   Array current into 0.60 V against code at VIN 1.08 V, extracted. Codes 1 to 16 are fine units, then coarse
   units with the fine count at 16.

.. figure:: light_load_tt.png

   1 ms of the model at tt with 3.0 mA of load. One fine unit takes the current above I_hi, and the code holds
   still.

Real-number model
-----------------

model/wavdrop_model.sv is a real-number SystemVerilog model of the whole regulator for the chip's
simulations. It runs in Icarus (iverilog -g2012) with a fixed time step of 0.1 ns, forward Euler, and instantiates
the controller rtl/wavdrop_ctrl.sv unchanged. Its ports are the macro's, with VIN as a real input, the load
current as a real input (iload, A) and VOUT as a real output. It reads its parameters from a file named by the
plusarg +parameters and stops if one is missing. 1 ms of model time takes about two minutes.

The model holds these equations:

* VOUT is the voltage of 1 nF with 0.1 ohm ESR, charged by MPA and the array and discharged by the load and by
  M1's bias, which flows from VOUT through the FVF.
* MPA's current follows the FVF's DC load line (MPA's current against VOUT's droop below its light-load level,
  with VG1 held, at eight loads from 1 to 20 mA) through the FVF loop's second pole. The pole is taken from the
  loop's crossover and phase margin at 0.5 mA and at the heaviest load that the FVF still regulates at code 0.
* The error amplifier lifts the FVF's level through a single pole, with the DC loop gain and crossover of its
  block run. VG1 stops at VSS and VIN, and the amplifier is held from a release for up to 1 us.
* The sensor's voltage is MPA's current times its ratio, through the sensor loop's crossover. The thresholds
  thr_hi and thr_lo scale with VOUT.
* The three comparators sample on the rising edge of CLK, with their offsets, and latch the result after their
  decision delay.
* Each fine or coarse unit carries a triode current a v - b v^2 of VIN - VOUT, fitted through its currents into
  0.80 and 0.60 V. The units turn on and off through the drivers' time constant, and the release turns them all
  off.
* The release asserts once MPA's current has stayed below its trip current for the detector's delay. TEST_MODE
  masks it.
* The droop path trips once VOUT has stayed below its trip for its delay and lets go once VOUT has stayed above
  the trip and its hysteresis for its let-go, all four from the droop block run. While tripped and armed, it
  drives the next coarse unit one unit interval after the last. A unit the code already drives clears its droop
  latch. The path arms at a falling edge while it is not tripped, FREEZE, FORCE and TEST_MODE disarm it, and a
  release clears its units and blocks new ones until the first falling edge after the release ends.

The parameters come from block simulations at the same corner, run by the model bench
(measure/model_bench.py, whose decks are in model/blocks/) with the power stage extracted. The same bench runs
the whole transistor step_up at tt and the model on the same step.

.. list-table:: Model against extracted transistors, step_up at tt (model bench)
   :header-rows: 1

   * - Figure
     - Extracted
     - Model
   * - Undershoot
     - 46.1 mV
     - 76.4 mV
   * - Settling to 8 mV
     - 0.12 us
     - 0.06 us
   * - MPA set current
     - 2.40 mA
     - 2.34 mA
   * - Code after the take-over
     - 36 units
     - 36 units

The figures are from the model bench at tt of the clean-clone CI run of commit 83affff. The undershoot error is
30.3 mV against the limit of 25 mV, which is not met. The model's FVF is a linear loop from its block run and
carries 12.6 mA 10 ns after the edge where the transistors carry 19.8 mA, so its first dip is deeper. The model's
error amplifier is a single pole, while the transistors' amplifier, referenced to ground, passes about 0.8 of
VOUT's step to VG1 through its zero resistor in the first tens of nanoseconds, which no block run measures yet.
The model holds no ripple from the comparators' kick-back, which is about 0.8 mV in the transistors at tt.

doc/model_check.rst sets the model beside the extracted transistors on step_up and step_down at tt and fast_hot,
from the records of the clean-clone CI run of commit bae35b5 and block runs of model_blocks on that commit, before
mfb was widened and the controller kept the droop units at a release; it has not been made again. On step_down the model
overshoots by 246 and 302 mV against the transistors' 69 and 71 mV, because its release trips on MPA's current,
which falls through the FVF's second pole, and so turns the array off tens of ns after the transistors' release
does. The block runs at slow_cold and slow_hot stopped in the release block deck on a too small time step.

Long light-load records look for limit cycles (`make limit-cycles`, results in doc/limit_cycles.rst). Each is
1 ms of the model at a constant load, from 0.5 to 3.5 mA in steps of 0.25 mA and at 20 mA, with the block runs
of each corner. None of the 42 records changes its code after its first 100 us, and the
highest MPA current at rest is 2.87 mA (fast_hot, 2.75 mA of load, array idle). The model holds no noise, so the
records show where the code comes to rest, not a dither that noise could start.

Single-event pulses into the pass gate (bench/single_event.sp) are double-exponential currents of about 10 ps
rise and 200 ps fall. The first pulls PG down and turns MPA hard on, and the second, 2.5 us later, pulls it up and
cuts MPA off. Each run starts from the code that bench/search.sp finds at its load by operating points, loaded by
FORCE. In the clean-clone CI run of commit 83affff, 1 pC moves VOUT by at most 73.9 mV at 0.5 mA and 72.7 mV at
20 mA over the four corners, and VOUT is back within 8 mV after at most 0.15 us. The release fires for a few ns
after the pulse that pulls PG down and no edge sheds. At tt and fast_hot and 20 mA the controller then adds one
fine unit, and MPA rests lower in the dead zone, so single_event_code stays pending there.

`make single-event` runs 0.1, 0.3 and 1 pC at the four corners and both loads and writes doc/single_event.rst,
which names each run and its commit (48d3a8e, whose circuits are those of bae35b5, before mfb was widened and the
controller kept the droop units at a release; not made again since). VOUT moves by at most 8.0 mV
at 0.1 pC, 20.0 mV at 0.3 pC and 74.7 mV at 1 pC, and is back within 8 mV after at most 0.15 us. At tt and
fast_hot and 20 mA the code ends one fine unit above its value before the pulses at 0.3 and 1 pC, and those four
runs fail the code row. Every other run passes.

Verification
------------

The electrical characteristics name the runs that made them.
The benches are plain ngspice decks in bench/, and the transient benches co-simulate the
controller through d_cosim with the routed controller's slow-corner clock-to-output delay, 2.213 ns, rounded up to
2.5 ns. The iq bench
simulates the routed controller as kit-cell transistors.

The controller has two benches of its own. model/wavdrop_ctrl_bench.sv runs the real-number model with the
parameters of block runs made in the same invocation (the ctrl bench) through the dead zone, carry and borrow, saturation at 0/0 and
8/16, FREEZE, FORCE and its clamp, TEST_MODE and its exit, releases that shed during FREEZE and FORCE, releases
forced for 3 to 100 ns at several phases against the falling edge, RST_N, and
19 load steps whose first droop unit rises 0 to 49.9 ns before a falling edge, and checks the droop path's make
before break and adoption, and every falling edge against the update rules while no pin or clear acts, and every shed,
counting the droop units that were on as the release rose. model/wavdrop_ctrl_reset.sv
drives every mix of the control inputs and unknown values on the inputs that a reset overrides, and checks that
no output of the RTL or of the routed netlist is unknown after reset.

Six planted faults in signoff/wavdrop.toml must each fail their row. array_unit_half_width enters every array
unit at the width of one of its two fingers, in the schematic and the drawing, and array_full_code fails. It also
moves the model's unit currents, from 0.493 to 0.252 mA for a fine unit into 0.80 V at tt (model_blocks on a
patched copy), and a second entry aims the patch at model_fine_unit, that current as the ctrl bench's block run
makes it. droop_boost_on_high gates the droop comparator's tail boost with the wrong node, and droop_current fails
(11.9 uA at tt on a patched copy). shift_amp_inputs_swapped swaps the shift amplifier's inputs, and shift_x_err_nominal fails.
carry_borrow_counts_swapped makes the carry load fine 9 and the borrow fine 7, and the controller bench fails.
shed_on_single_edge sheds at the first edge that sees a release, and the controller bench fails on the
single-event pulses and on the shed edges (31 failures on a patched copy at the parameters of tests/cases).
signoff/wavdrop_power.toml plants pass_drain_vias_missing, which LVS catches.
