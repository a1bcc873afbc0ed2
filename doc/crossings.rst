Crossings
=========

The sign-off corners pair slow devices with the cold end and fast devices with the hot end, all at VIN 0.6 V, with the
passives on the devices' side. The specification's ranges also allow the other combinations, so we run the shortest
testbench of each block once at them, outside CI: `make crossings` (configuration crossings/crossings.toml, which adds these
corners to the sign-off configuration and runs the oscillator, pump, detector and coldstart testbenches, no mismatch).

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - temperature
     - VIN
     - resistors and capacitors
   * - ss_hot_low
     - ss
     - 70 C
     - 0.6 V
     - high
   * - ss_hot_high
     - ss
     - 70 C
     - 0.8 V
     - high
   * - ff_cold_low
     - ff
     - 0 C
     - 0.6 V
     - low
   * - ff_cold_high
     - ff
     - 0 C
     - 0.8 V
     - low
   * - ss_low_rc
     - ss
     - 0 C
     - 0.6 V
     - low
   * - ff_high_rc
     - ff
     - 70 C
     - 0.6 V
     - high

Rows that carry their own `at` (quiescent and quiescent_late at 70 C and VIN 0.6 and 0.8 V, the stretch row at VIN 0.45 V)
are run at those conditions on each crossing's devices and passives.

Results
-------

From `make crossings` of 2026-12-22 on commit 4cd07ae (extracted pump, the other blocks as schematics). Every block works
at every crossing: the whole circuit hands off at each, the oscillator starts within 1.2 us, and the detector keeps its
window.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot_low
     - ss_hot_high
     - ff_cold_low
     - ff_cold_high
     - ss_low_rc
     - ff_high_rc
   * - handoff
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pump delivery (uA)
     - 9.08
     - 17.04
     - 7.79
     - 12.34
     - 4.32
     - 7.32
   * - forward body bias (mV)
     - 237
     - **502**
     - 268
     - **507**
     - 209
     - 276
   * - body-junction charge (%)
     - 0.0018
     - 0.052
     - 0.0003
     - 0.0005
     - 0.0007
     - 0.0010
   * - disconnect drop (mV)
     - 7.9
     - **14.8**
     - 4.8
     - 7.8
     - 3.2
     - 5.6
   * - oscillator core current (uA)
     - 1.12
     - 1.39
     - 1.22
     - 1.44
     - 0.73
     - 2.08
   * - oscillator start (us)
     - 0.46
     - 1.02
     - 0.87
     - 0.72
     - 1.13
     - 1.16
   * - clock frequency (MHz)
     - 1.45
     - 1.14
     - 1.45
     - 1.04
     - 1.06
     - 1.07
   * - rising threshold (V)
     - 1.622
     - 1.621
     - 1.584
     - 1.582
     - 1.645
     - 1.562
   * - hysteresis (mV)
     - 78
     - 78
     - 80
     - 80
     - 109
     - 69
   * - detector current (nA)
     - 76
     - 75
     - 36
     - 35
     - 16
     - 173
   * - tap error after recovery (mV)
     - 1.0
     - 1.0
     - 0.1
     - 0.1
     - 4.3
     - 0.1

The VIN current after enable, at 70 C on each crossing's devices, reads at most 188.6 nA over the first 20 us
(ff_cold_low and ff_cold_high at VIN 0.8 V, which are the ff devices at 70 C) and at most 179.7 nA over the last 10 us of
200 us. The stretch row at VIN 0.45 V gives no hand-off at any crossing, as at the sign-off corners.

Misses
------

- Forward body bias at VIN 0.8 V (502 and 507 mV against the 300 mV of the own row pump_forward_bias). The row is
  defined at the delivery point with VIN 0.6 V. At VIN 0.8 V the same 1.95 V hold lies far below the pump's open-circuit
  level, the pump delivers 12 to 17 uA, and each conducting switch forward-biases its body by its larger drop. The body
  charge stays at 0.05 % of the pumped charge or less, so the loss is negligible, but the bias lies outside the kit's
  model range, which also touches the figures of every run at VIN 0.8 V. Listed in signoff/pending.
- Disconnect drop at ss_hot_high (14.8 mV against the 10 mV of the own row disconnect_drop). The drop follows the
  delivered current, here 17 uA against 4.7 uA at the ss corner, so the pump still delivers almost seven times the
  specification's minimum. Listed in signoff/pending.
- Oscillator core current at ff_high_rc (2.08 uA against 1.5 uA). The specification holds this row at typical alone, and
  the ff corner itself reads 2.46 uA, so the crossing adds nothing new. Not listed.

Earlier run
-----------

The same crossings run on the first cut, before the output disconnect and the new tap chain, found two faults that are
now mended: the pump testbench stopped with "Timestep too small" at ff_cold_low (the ps2dn card on a stage output below
VSS, described in Design failures, section Ratings run stopped on the TEST receiver), and det_tap_recovery missed at ff_cold_low, ff_cold_high (89 mV) and ss_low_rc (293 mV).
