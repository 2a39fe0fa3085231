Single-event pulses
===================

This file is written by scripts/single_event_table.py (make single-event) from runs of the single_event
bench of ``signoff/wavdrop.toml`` at the commit that each row names, with the power stage extracted and the
other blocks as schematics. Each run searches the code at its load by operating points, starts from that
code loaded by FORCE, and injects a double-exponential current of the given charge into the pass gate,
about 10 ps rising and 200 ps falling, first pulling it down (MPA on) and 2.5 us later pulling it up (MPA
off).

Each pair of figures gives the first pulse, then the second. The excursion is VOUT's largest distance
from 0.800 V in the 2.5 us after the pulse. The settling time runs until VOUT stays within 8 mV of its
mean over the 0.5 us before the first pulse. The code change is the largest code held over the last
0.5 us of the window less the largest held before the first pulse. The releases count the release's
rising edges in the window. The start drift is VOUT's mean over the 0.25 us before the first pulse less
its mean over the 0.25 us before that. The rows ask for at most 180 mV, at most 2 us and no code change.

.. list-table::
   :header-rows: 1

   * - Run
     - Searched code
     - Start drift (mV)
     - Excursion (mV)
     - Settling (us)
     - Code change
     - Releases
     - Wall (s)
     - Result
   * - ``single_event --corner tt --at iload=0.0005 --at charge=1e-13`` at c0d1444
     - 0
     - 0.15
     - 5.5 / 5.5
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 243
     - pass
   * - ``single_event --corner tt --at iload=0.0005 --at charge=3e-13`` at c0d1444
     - 0
     - 0.15
     - 9.6 / 8.5
     - 0.020 / 0.021
     - +0 / +0
     - 0 / 0
     - 242
     - pass
   * - ``single_event --corner tt --at iload=0.0005 --at charge=1e-12`` at c0d1444
     - 0
     - 0.15
     - 57.7 / 21.2
     - 0.099 / 0.047
     - +0 / +0
     - 1 / 1
     - 325
     - pass
   * - ``single_event --corner tt --at iload=0.02 --at charge=1e-13`` at c0d1444
     - 35
     - 0.44
     - 3.4 / 3.3
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 385
     - pass
   * - ``single_event --corner tt --at iload=0.02 --at charge=3e-13`` at c0d1444
     - 35
     - 0.44
     - 3.5 / 3.4
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 269
     - pass
   * - ``single_event --corner tt --at iload=0.02 --at charge=1e-12`` at c0d1444
     - 
     - 
     - 
     - 
     - 
     - 
     - 102
     - no figures: single_event.py: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.17245e-06, timestep = 1.25e-21: cause unrecorded.
   * - ``single_event --corner slow_cold --at iload=0.0005 --at charge=1e-13`` at c0d1444
     - 0
     - 0.11
     - 5.3 / 5.6
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 207
     - pass
   * - ``single_event --corner slow_cold --at iload=0.0005 --at charge=3e-13`` at c0d1444
     - 0
     - 0.11
     - 10.5 / 6.6
     - 0.017 / 0.020
     - +0 / +0
     - 0 / 0
     - 221
     - pass
   * - ``single_event --corner slow_cold --at iload=0.0005 --at charge=1e-12`` at c0d1444
     - 0
     - 0.11
     - 52.5 / 28.6
     - 0.230 / 0.128
     - +0 / +0
     - 3 / 2
     - 245
     - pass
   * - ``single_event --corner slow_cold --at iload=0.02 --at charge=1e-13`` at c0d1444
     - 64
     - 0.71
     - 4.2 / 3.7
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 385
     - pass
   * - ``single_event --corner slow_cold --at iload=0.02 --at charge=3e-13`` at c0d1444
     - 64
     - 0.71
     - 13.5 / 10.0
     - 0.007 / 0.016
     - +0 / +0
     - 0 / 0
     - 448
     - pass
   * - ``single_event --corner slow_cold --at iload=0.02 --at charge=1e-12`` at c0d1444
     - 64
     - 0.71
     - 145.0 / 114.7
     - 0.103 / 0.082
     - +0 / +0
     - 1 / 1
     - 384
     - pass
   * - ``single_event --corner fast_hot --at iload=0.0005 --at charge=1e-13`` at c0d1444
     - 0
     - 0.14
     - 8.6 / 8.7
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 236
     - pass
   * - ``single_event --corner fast_hot --at iload=0.0005 --at charge=3e-13`` at c0d1444
     - 0
     - 0.14
     - 10.0 / 11.8
     - 0.021 / 0.000
     - +0 / +0
     - 0 / 0
     - 219
     - pass
   * - ``single_event --corner fast_hot --at iload=0.0005 --at charge=1e-12`` at c0d1444
     - 0
     - 0.14
     - 60.9 / 11.7
     - 0.112 / 0.030
     - +0 / +0
     - 1 / 0
     - 247
     - pass
   * - ``single_event --corner fast_hot --at iload=0.02 --at charge=1e-13`` at c0d1444
     - 21
     - -0.17
     - 8.3 / 9.1
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 304
     - pass
   * - ``single_event --corner fast_hot --at iload=0.02 --at charge=3e-13`` at c0d1444
     - 21
     - -0.17
     - 12.3 / 12.9
     - 0.010 / 0.017
     - +0 / +0
     - 0 / 0
     - 288
     - pass
   * - ``single_event --corner fast_hot --at iload=0.02 --at charge=1e-12`` at c0d1444
     - 21
     - -0.17
     - 137.1 / 17.8
     - 1.553 / 0.021
     - +0 / +0
     - 8 / 0
     - 323
     - pass
   * - ``single_event --corner slow_hot --at iload=0.0005 --at charge=1e-13`` at c0d1444
     - 0
     - 0.14
     - 10.6 / 10.6
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 214
     - pass
   * - ``single_event --corner slow_hot --at iload=0.0005 --at charge=3e-13`` at c0d1444
     - 0
     - 0.14
     - 11.1 / 13.7
     - 0.014 / 0.000
     - +0 / +0
     - 0 / 0
     - 240
     - pass
   * - ``single_event --corner slow_hot --at iload=0.0005 --at charge=1e-12`` at c0d1444
     - 0
     - 0.14
     - 44.7 / 13.6
     - 0.108 / 0.045
     - +0 / +0
     - 1 / 1
     - 249
     - pass
   * - ``single_event --corner slow_hot --at iload=0.02 --at charge=1e-13`` at 0193a1f
     - 69
     - 0.53
     - 10.6 / 11.2
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 266
     - pass
   * - ``single_event --corner slow_hot --at iload=0.02 --at charge=3e-13`` at 0193a1f
     - 69
     - 0.53
     - 14.0 / 14.3
     - 0.008 / 0.000
     - +0 / +0
     - 0 / 0
     - 271
     - pass
   * - ``single_event --corner slow_hot --at iload=0.02 --at charge=1e-12`` at 0193a1f
     - 69
     - 0.53
     - 310.7 / 13.5
     - 0.548 / 0.026
     - +5 / +4
     - 1 / 0
     - 274
     - fails excursion, code
