Limit-cycle records
===================

This file is written by scripts/limit_cycles.py (make limit-cycles). Each record is 1 ms of the real-number
model at a constant load, with the parameters of the block runs signoff sim signoff/wavdrop.toml model_blocks --corner CORNER, power stage extracted.
The model starts settled at the load with the code at 0, and the counts below start 100 us later.
A record with any code change after that point is a limit cycle and is marked as a failure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load (mA)
     - Code changes
     - Code (units)
     - MPA (mA)
     - VOUT ripple (mV)
     - Result
   * - tt
     - 0.50
     - 0
     - 0
     - 0.60 to 0.60
     - 0.00
     - pass
   * - tt
     - 0.75
     - 0
     - 0
     - 0.85 to 0.85
     - 0.00
     - pass
   * - tt
     - 1.00
     - 0
     - 0
     - 1.10 to 1.10
     - 0.00
     - pass
   * - tt
     - 1.25
     - 0
     - 0
     - 1.35 to 1.35
     - 0.00
     - pass
   * - tt
     - 1.50
     - 0
     - 0
     - 1.60 to 1.60
     - 0.00
     - pass
   * - tt
     - 1.75
     - 0
     - 0
     - 1.85 to 1.85
     - 0.00
     - pass
   * - tt
     - 2.00
     - 0
     - 0
     - 2.10 to 2.10
     - 0.00
     - pass
   * - tt
     - 2.25
     - 0
     - 0
     - 2.35 to 2.35
     - 0.00
     - pass
   * - tt
     - 2.50
     - 0
     - 0
     - 2.60 to 2.60
     - 0.00
     - pass
   * - tt
     - 2.75
     - 0
     - 1
     - 2.35 to 2.35
     - 0.00
     - pass
   * - tt
     - 3.00
     - 0
     - 1
     - 2.60 to 2.60
     - 0.00
     - pass
   * - tt
     - 3.25
     - 0
     - 2
     - 2.35 to 2.35
     - 0.00
     - pass
   * - tt
     - 3.50
     - 0
     - 3
     - 2.11 to 2.11
     - 0.00
     - pass
   * - tt
     - 20.00
     - 0
     - 36
     - 2.19 to 2.19
     - 0.00
     - pass
   * - slow_cold
     - 0.50
     - 0
     - 0
     - 0.58 to 0.58
     - 0.00
     - pass
   * - slow_cold
     - 0.75
     - 0
     - 0
     - 0.83 to 0.83
     - 0.00
     - pass
   * - slow_cold
     - 1.00
     - 0
     - 0
     - 1.08 to 1.08
     - 0.00
     - pass
   * - slow_cold
     - 1.25
     - 0
     - 0
     - 1.33 to 1.33
     - 0.00
     - pass
   * - slow_cold
     - 1.50
     - 0
     - 0
     - 1.58 to 1.58
     - 0.00
     - pass
   * - slow_cold
     - 1.75
     - 0
     - 0
     - 1.83 to 1.83
     - 0.00
     - pass
   * - slow_cold
     - 2.00
     - 0
     - 0
     - 2.08 to 2.08
     - 0.00
     - pass
   * - slow_cold
     - 2.25
     - 0
     - 0
     - 2.33 to 2.33
     - 0.00
     - pass
   * - slow_cold
     - 2.50
     - 0
     - 1
     - 2.30 to 2.30
     - 0.00
     - pass
   * - slow_cold
     - 2.75
     - 0
     - 2
     - 2.27 to 2.27
     - 0.00
     - pass
   * - slow_cold
     - 3.00
     - 0
     - 3
     - 2.25 to 2.25
     - 0.00
     - pass
   * - slow_cold
     - 3.25
     - 0
     - 4
     - 2.22 to 2.22
     - 0.00
     - pass
   * - slow_cold
     - 3.50
     - 0
     - 5
     - 2.19 to 2.19
     - 0.00
     - pass
   * - slow_cold
     - 20.00
     - 0
     - 65
     - 2.03 to 2.03
     - 0.00
     - pass
   * - fast_hot
     - 0.50
     - 0
     - 0
     - 0.62 to 0.62
     - 0.00
     - pass
   * - fast_hot
     - 0.75
     - 0
     - 0
     - 0.87 to 0.87
     - 0.00
     - pass
   * - fast_hot
     - 1.00
     - 0
     - 0
     - 1.12 to 1.12
     - 0.00
     - pass
   * - fast_hot
     - 1.25
     - 0
     - 0
     - 1.37 to 1.37
     - 0.00
     - pass
   * - fast_hot
     - 1.50
     - 0
     - 0
     - 1.62 to 1.62
     - 0.00
     - pass
   * - fast_hot
     - 1.75
     - 0
     - 0
     - 1.87 to 1.87
     - 0.00
     - pass
   * - fast_hot
     - 2.00
     - 0
     - 0
     - 2.12 to 2.12
     - 0.00
     - pass
   * - fast_hot
     - 2.25
     - 0
     - 0
     - 2.37 to 2.37
     - 0.00
     - pass
   * - fast_hot
     - 2.50
     - 0
     - 0
     - 2.62 to 2.62
     - 0.00
     - pass
   * - fast_hot
     - 2.75
     - 0
     - 0
     - 2.87 to 2.87
     - 0.00
     - pass
   * - fast_hot
     - 3.00
     - 0
     - 1
     - 2.30 to 2.30
     - 0.00
     - pass
   * - fast_hot
     - 3.25
     - 0
     - 1
     - 2.55 to 2.55
     - 0.00
     - pass
   * - fast_hot
     - 3.50
     - 0
     - 1
     - 2.80 to 2.80
     - 0.00
     - pass
   * - fast_hot
     - 20.00
     - 0
     - 22
     - 2.14 to 2.14
     - 0.00
     - pass
