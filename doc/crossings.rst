Crossings
=========

The sign-off corners pair slow devices with the cold end and fast devices with the hot end, all at VIN 0.6 V, with the
passives on the devices' side. The specification's ranges also allow the other combinations, so we run the shortest
testbench of each block once at them, outside CI: `make crossings` (configuration crossings/crossings.toml, which adds these
corners to the sign-off configuration and runs the oscillator, clocks, pump, detector and coldstart testbenches, no
mismatch).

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

From `make crossings` of 2026-12-23 on commit b3caeee (the oscillator whose lines cross at mid swing, with its 1.19 MHz
clock at tt, the extracted pump, the other blocks as schematics with their wire estimates). It took 7.2 minutes and
54.9 CPU minutes. Every block works at every crossing: the whole circuit hands off at each, the oscillator starts within
1.5 us, no output stage conducts through, and the detector keeps its window.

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
     - 8.30
     - 14.06
     - 7.19
     - 10.49
     - 3.69
     - 6.13
   * - forward body bias (mV)
     - 155
     - **359**
     - 154
     - **308**
     - 184
     - 115
   * - body-junction charge (%)
     - 0.0008
     - 0.0009
     - 0.0004
     - 0.0002
     - 0.0008
     - 0.0007
   * - disconnect drop (mV)
     - 7.4
     - **12.5**
     - 4.6
     - 6.8
     - 3.0
     - 4.9
   * - oscillator core current (uA)
     - 1.09
     - 1.31
     - 1.23
     - 1.44
     - 0.70
     - 3.35
   * - oscillator start (us)
     - 0.95
     - 0.72
     - 0.88
     - 1.44
     - 0.74
     - 1.33
   * - clock frequency (MHz)
     - 1.21
     - 0.92
     - 1.21
     - 0.86
     - 0.91
     - 0.87
   * - both lines high at an edge (ns)
     - 0.25
     - 2.35
     - 2.12
     - 1.56
     - 0
     - 2.41
   * - both lines low at an edge (ns)
     - 0
     - 0
     - 0
     - 0
     - 2.90
     - 0
   * - output-stage crowbar (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rising threshold (V)
     - 1.616
     - 1.616
     - 1.582
     - 1.582
     - 1.650
     - 1.554
   * - hysteresis (mV)
     - 69
     - 69
     - 80
     - 80
     - 108
     - 67
   * - detector current (nA)
     - 77
     - 76
     - 36
     - 36
     - 16
     - 173
   * - tap error after recovery (mV)
     - 32.7
     - 32.7
     - 5.6
     - 5.6
     - 59.5
     - 1.4

The VIN current after enable, at 70 C on each crossing's devices, reads at most 197.5 nA over the first 20 us
(ff_high_rc at VIN 0.8 V) and at most 185.9 nA over the last 10 us of 200 us. At VIN 0.45 V the whole circuit hands off
at ff_high_rc and at no other crossing. The tap error after recovery at ss_low_rc (59.5 mV, against 4.3 mV before the
lower-threshold option) is within its own row's 60 mV, and the middle tap's chain, which carries less than ngspice's
junction gmin at ss, 0 C, is the cause we take for it, as at the ss corner.

Misses
------

- Forward body bias at VIN 0.8 V (359 and 308 mV against the 300 mV of the own row pump_forward_bias, 487 and 509 mV
  with the oscillator of 07b7ac5). The row is defined at the delivery point with VIN 0.6 V. At VIN 0.8 V the same
  1.95 V hold lies far below the pump's open-circuit level, the pump delivers 10 to 14 uA, and each conducting switch
  forward-biases its body by its larger drop. The body charge stays below 0.001 % of the pumped charge, but the bias
  lies outside the kit's model range, which also touches the figures of every run at VIN 0.8 V. Listed in
  signoff/pending.
- The same bias also turns on the vertical NPN under each pump NMOS: its n+ drain on the flying node is the emitter,
  the p-well the base and the deep n-well on the stage output the collector, so collector current flows from the stage
  output back into the flying node. `make npn` sweeps the kit's sky130_fd_pr__npn_05v5 (W1L1, 1 um2 of emitter) with
  the collector at VIN above the base. From the earlier run, per um2 it passes 5.73 nA at 487 mV and 70 C (ss) and
  35.4 pA at 509 mV and 0 C (ff). Scaled by the drawn drain of 23.2 um2 and taken for the whole period, which bounds
  the current from above, that is 133 nA at ss_hot_high (0.8 % of the 17.3 uA delivered then). At the lower biases of
  this run the bound is lower still. `make npn` was not run again at 359 and 308 mV.
- Disconnect drop at ss_hot_high (12.5 mV against the 10 mV of the own row disconnect_drop, 15.2 mV before). The drop
  follows the delivered current, here 14.1 uA against 3.9 uA at the ss corner. Listed in signoff/pending.
- Oscillator core current at ff_high_rc (3.35 uA against 1.5 uA). The specification holds this row at typical alone,
  and the ff corner itself reads 3.70 uA (2.49 uA with the oscillator of 1942623), most of it the leakage of the wider
  drivers at 70 C. Not listed.

Earlier runs
------------

The run of 2026-12-23 on commit 07b7ac5, with the oscillator's non-overlap gap, read a forward body bias of 487 and
509 mV at ss_hot_high and ff_cold_high, a disconnect drop of 15.2 mV at ss_hot_high and the same hand-off at 0.45 V at
ff_high_rc alone.

The run of 2026-12-22 on commit 4cd07ae, before the last pump stage was narrowed and the pump redrawn, read the same
picture: forward body bias of 502 and 507 mV at ss_hot_high and ff_cold_high, a disconnect drop of 14.8 mV at
ss_hot_high, and no hand-off from VIN 0.45 V at any crossing.

The same crossings run on the first cut, before the output disconnect and the new tap chain, found two faults that are
now mended: the pump testbench stopped with "Timestep too small" at ff_cold_low (the ps2dn card on a stage output below
VSS, described in Design failures, section Ratings run stopped on the TEST receiver), and det_tap_recovery missed at ff_cold_low, ff_cold_high (89 mV) and ss_low_rc (293 mV).
