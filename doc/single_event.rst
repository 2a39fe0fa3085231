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
   * - ``single_event --corner tt --at iload=0.0005 --at charge=1e-13`` at 48d3a8e
     - 0
     - 0.19
     - 3.2 / 2.4
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 247
     - pass
   * - ``single_event --corner tt --at iload=0.0005 --at charge=3e-13`` at 48d3a8e
     - 0
     - 0.19
     - 14.4 / 7.3
     - 0.018 / 0.000
     - +0 / +0
     - 0 / 0
     - 247
     - pass
   * - ``single_event --corner tt --at iload=0.0005 --at charge=1e-12`` at 48d3a8e
     - 0
     - 0.19
     - 61.6 / 23.0
     - 0.096 / 0.041
     - +0 / +0
     - 1 / 1
     - 255
     - pass
   * - ``single_event --corner tt --at iload=0.02 --at charge=1e-13`` at 48d3a8e
     - 36
     - 0.70
     - 7.8 / 5.1
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 299
     - pass
   * - ``single_event --corner tt --at iload=0.02 --at charge=3e-13`` at 48d3a8e
     - 36
     - 0.70
     - 16.1 / 11.1
     - 0.007 / 0.014
     - +0 / +1
     - 0 / 0
     - 298
     - fails code
   * - ``single_event --corner tt --at iload=0.02 --at charge=1e-12`` at 48d3a8e
     - 36
     - 0.70
     - 62.0 / 30.7
     - 0.014 / 0.021
     - +1 / +1
     - 1 / 0
     - 302
     - fails code
   * - ``single_event --corner slow_cold --at iload=0.0005 --at charge=1e-13`` at 48d3a8e
     - 0
     - 0.19
     - 3.6 / 2.2
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 252
     - pass
   * - ``single_event --corner slow_cold --at iload=0.0005 --at charge=3e-13`` at 48d3a8e
     - 0
     - 0.19
     - 13.5 / 7.4
     - 0.015 / 0.000
     - +0 / +0
     - 0 / 0
     - 259
     - pass
   * - ``single_event --corner slow_cold --at iload=0.0005 --at charge=1e-12`` at 48d3a8e
     - 0
     - 0.19
     - 55.8 / 28.8
     - 0.153 / 0.081
     - +0 / +0
     - 2 / 1
     - 277
     - pass
   * - ``single_event --corner slow_cold --at iload=0.02 --at charge=1e-13`` at 48d3a8e
     - 64
     - 0.90
     - 7.2 / 5.1
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 338
     - pass
   * - ``single_event --corner slow_cold --at iload=0.02 --at charge=3e-13`` at 48d3a8e
     - 64
     - 0.90
     - 20.0 / 10.5
     - 0.008 / 0.012
     - +0 / +0
     - 0 / 0
     - 349
     - pass
   * - ``single_event --corner slow_cold --at iload=0.02 --at charge=1e-12`` at 48d3a8e
     - 64
     - 0.90
     - 74.7 / 34.1
     - 0.025 / 0.020
     - +0 / +0
     - 1 / 0
     - 349
     - pass
   * - ``single_event --corner fast_hot --at iload=0.0005 --at charge=1e-13`` at 48d3a8e
     - 0
     - 0.15
     - 0.2 / 0.3
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 259
     - pass
   * - ``single_event --corner fast_hot --at iload=0.0005 --at charge=3e-13`` at 48d3a8e
     - 0
     - 0.15
     - 14.7 / 5.5
     - 0.023 / 0.000
     - +0 / +0
     - 0 / 0
     - 259
     - pass
   * - ``single_event --corner fast_hot --at iload=0.0005 --at charge=1e-12`` at 48d3a8e
     - 0
     - 0.15
     - 73.8 / 11.3
     - 0.117 / 0.028
     - +0 / +0
     - 1 / 0
     - 264
     - pass
   * - ``single_event --corner fast_hot --at iload=0.02 --at charge=1e-13`` at 48d3a8e
     - 22
     - 0.64
     - 8.0 / 3.8
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 337
     - pass
   * - ``single_event --corner fast_hot --at iload=0.02 --at charge=3e-13`` at 48d3a8e
     - 22
     - 0.64
     - 19.2 / 10.6
     - 0.009 / 0.000
     - +0 / +1
     - 0 / 0
     - 378
     - fails code
   * - ``single_event --corner fast_hot --at iload=0.02 --at charge=1e-12`` at 48d3a8e
     - 22
     - 0.64
     - 69.9 / 20.1
     - 0.017 / 0.022
     - +1 / +1
     - 1 / 0
     - 397
     - fails code
   * - ``single_event --corner slow_hot --at iload=0.0005 --at charge=1e-13`` at 48d3a8e
     - 0
     - 0.22
     - 0.1 / 2.0
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 279
     - pass
   * - ``single_event --corner slow_hot --at iload=0.0005 --at charge=3e-13`` at 48d3a8e
     - 0
     - 0.22
     - 17.7 / 6.6
     - 0.025 / 0.000
     - +0 / +0
     - 0 / 0
     - 284
     - pass
   * - ``single_event --corner slow_hot --at iload=0.0005 --at charge=1e-12`` at 48d3a8e
     - 0
     - 0.22
     - 62.9 / 19.2
     - 0.119 / 0.039
     - +0 / +0
     - 1 / 1
     - 306
     - pass
   * - ``single_event --corner slow_hot --at iload=0.02 --at charge=1e-13`` at 48d3a8e
     - 71
     - 0.40
     - 6.6 / 4.8
     - 0.000 / 0.000
     - +0 / +0
     - 0 / 0
     - 370
     - pass, start disturbed
   * - ``single_event --corner slow_hot --at iload=0.02 --at charge=3e-13`` at 48d3a8e
     - 71
     - 0.40
     - 15.7 / 9.6
     - 0.008 / 0.000
     - +0 / +0
     - 0 / 0
     - 367
     - pass, start disturbed
   * - ``single_event --corner slow_hot --at iload=0.02 --at charge=1e-12`` at 48d3a8e
     - 71
     - 0.40
     - 54.8 / 25.9
     - 0.018 / 0.021
     - +0 / +0
     - 1 / 0
     - 358
     - pass, start disturbed
