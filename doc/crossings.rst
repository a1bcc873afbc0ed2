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

From `make crossings` of 2026-12-23 on commit 07b7ac5 (extracted pump with its 12 um last stage, the other blocks as
schematics with their wire estimates). Every block works at every crossing: the whole circuit hands off at each, the
oscillator starts within 1.1 us, and the detector keeps its window.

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
     - 9.21
     - 17.30
     - 8.20
     - 12.67
     - 4.40
     - 7.68
   * - forward body bias (mV)
     - 238
     - **487**
     - 285
     - **509**
     - 201
     - 277
   * - body-junction charge (%)
     - 0.0016
     - 0.040
     - 0.0003
     - 0.0005
     - 0.0007
     - 0.0010
   * - disconnect drop (mV)
     - 8.2
     - **15.2**
     - 5.2
     - 8.1
     - 3.3
     - 6.0
   * - oscillator core current (uA)
     - 1.15
     - 1.43
     - 1.26
     - 1.47
     - 0.75
     - 2.10
   * - oscillator start (us)
     - 0.79
     - 0.56
     - 0.74
     - 1.02
     - 0.64
     - 1.02
   * - clock frequency (MHz)
     - 1.47
     - 1.16
     - 1.47
     - 1.05
     - 1.08
     - 1.08
   * - rising threshold (V)
     - 1.622
     - 1.621
     - 1.582
     - 1.584
     - 1.647
     - 1.562
   * - hysteresis (mV)
     - 78
     - 78
     - 81
     - 82
     - 111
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

The VIN current after enable, at 70 C on each crossing's devices, reads at most 188.1 nA over the first 20 us
(ff_cold_low and ff_cold_high at VIN 0.8 V, which are the ff devices at 70 C) and at most 178.7 nA over the last 10 us of
200 us. At VIN 0.45 V the whole circuit hands off at ff_high_rc (88.6 us) and at no other crossing.

Misses
------

- Forward body bias at VIN 0.8 V (487 and 509 mV against the 300 mV of the own row pump_forward_bias). The row is
  defined at the delivery point with VIN 0.6 V. At VIN 0.8 V the same 1.95 V hold lies far below the pump's open-circuit
  level, the pump delivers 12 to 17 uA, and each conducting switch forward-biases its body by its larger drop. The body
  charge stays at 0.04 % of the pumped charge or less, but the bias lies outside the kit's model range, which also
  touches the figures of every run at VIN 0.8 V. Listed in signoff/pending.
- The same bias also turns on the vertical NPN under each pump NMOS: its n+ drain on the flying node is the emitter,
  the p-well the base and the deep n-well on the stage output the collector, so collector current flows from the stage
  output back into the flying node. `make npn` sweeps the kit's sky130_fd_pr__npn_05v5 (W1L1, 1 um2 of emitter) with
  the collector at VIN above the base. Per um2 it passes 5.73 nA at 487 mV and 70 C (ss), 35.4 pA at 509 mV and 0 C
  (ff), and 5.34 pA at 382 mV and 27 C (tt, the bias with a 1.5 V hold). We scale by the drawn drain of 23.2 um2 and
  take the worst bias of any pump junction as if it sat on an NMOS drain for the whole period, which bounds the current
  from above: 133 nA at ss_hot_high (0.8 % of the 17.3 uA delivered), 0.82 nA at ff_cold_high (0.006 % of 12.7 uA) and
  0.12 nA at tt with the hold at 1.5 V (0.001 % of 9.8 uA). The bias lasts only part of each edge, so the mean is lower
  still.
- Disconnect drop at ss_hot_high (15.2 mV against the 10 mV of the own row disconnect_drop). The drop follows the
  delivered current, here 17.3 uA against 4.6 uA at the ss corner, so the pump still delivers almost seven times the
  specification's minimum. Listed in signoff/pending.
- Oscillator core current at ff_high_rc (2.10 uA against 1.5 uA). The specification holds this row at typical alone, and
  the ff corner itself reads 2.46 uA, so the crossing adds nothing new. Not listed.

Earlier runs
------------

The run of 2026-12-22 on commit 4cd07ae, before the last pump stage was narrowed and the pump redrawn, read the same
picture: forward body bias of 502 and 507 mV at ss_hot_high and ff_cold_high, a disconnect drop of 14.8 mV at
ss_hot_high, and no hand-off from VIN 0.45 V at any crossing.

The same crossings run on the first cut, before the output disconnect and the new tap chain, found two faults that are
now mended: the pump testbench stopped with "Timestep too small" at ff_cold_low (the ps2dn card on a stage output below
VSS, described in Design failures, section Ratings run stopped on the TEST receiver), and det_tap_recovery missed at ff_cold_low, ff_cold_high (89 mV) and ss_low_rc (293 mV).
