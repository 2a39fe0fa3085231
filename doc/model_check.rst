Model check
===========

This file is written by scripts/model_check.py (make model-check). It sets the real-number model beside the
transistors on the loads of step_up (0.5 to 20 mA) and step_down (20 to 0.5 mA) at each corner. The model
takes its parameters from the block runs at the same corner. The transistor records are those of step_up and step_down in the clean-clone CI run of commit bae35b5, and the block runs are signoff sim of model_blocks at each corner on the same commit, power stage extracted. slow_cold and slow_hot are missing, since their block runs at that commit stopped in the release block deck (model/blocks/release.sp), whose transient operating point failed on a too small time step.
Settling is the time after the edge until VOUT stays within 8 mV of its final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot, transistors (mV)
     - Undershoot, model (mV)
     - Settling up, transistors (us)
     - Settling up, model (us)
     - Overshoot, transistors (mV)
     - Overshoot, model (mV)
     - Settling down, transistors (us)
     - Settling down, model (us)
   * - tt
     - 60.5
     - 92.1
     - 0.17
     - 0.05
     - 69.3
     - 246.0
     - 0.27
     - 0.59
   * - fast_hot
     - 69.2
     - 123.5
     - 0.48
     - 0.16
     - 70.7
     - 302.2
     - 0.24
     - not settled
