Power at the efficiency point
=============================

The specification's efficiency row is read at tt, 27 C, VIN 0.6 V, with 2 uA drawn from the hold and TEST high, so the
pump runs on. We split the cell's current there with the power testbench (benches/power.sp, `make power`). It wires the
blocks as the top does, with a sense source on each branch of VSW (the oscillator's core on VDD, its output stages on
VDRV, the pump's input with its well junctions) and one on the pump's output. The hold is pre-charged near its settled
level, released at 40 us, and every figure is an average over 60 clock periods from 100 us. `make power` runs it twice:
once with the pump's schematic, where the switches' channel currents are read as well, and once with the drawn pump's
extracted netlist. The efficiency is read as the efficiency testbench reads it, the load's power over the cell's.
The columns for 2603909 come from `make power` in a checkout of that commit with this testbench added, and those for this
design from `make power` on commit 07b7ac5.

Where the current goes
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Item, uA unless marked
     - 2603909, schematic
     - 2603909, extracted
     - this design, schematic
     - this design, extracted
   * - cell current
     - 21.01
     - 23.99
     - 18.17
     - 20.78
   * - hold, V
     - 2.656
     - 2.599
     - 2.678
     - 2.648
   * - efficiency, %
     - 43.2
     - 37.1
     - 50.0
     - 43.3
   * - oscillator core (VDD)
     - 1.11
     - 1.11
     - 1.14
     - 1.13
   * - output stages (VDRV)
     - 17.80
     - 20.78
     - 14.92
     - 17.53
   * - pump input (first stage)
     - 2.10
     - 2.09
     - 2.11
     - 2.10
   * - pump output
     - 2.10
     - 2.10
     - 2.11
     - 2.10
   * - ideal drive, 4 x pump output
     - 8.41
     - 8.39
     - 8.43
     - 8.41
   * - crossing current of the output stages
     - 0.12
     - 0.12
     - 0.13
     - 0.12
   * - backward charge in the pump's switches, all stages
     - 11.41
     - not read
     - 7.41
     - not read
   * - backward charge, last stage's PMOS
     - 7.16
     - not read
     - 4.06
     - not read

An extracted pump numbers its devices in extraction order, so the switches' backward charge is read on the schematic
alone. The oscillator's core splits, from its PMOS channel currents, into 0.10 uA of bias and start-up, 0.10 uA of ring,
0.08 uA of clock and non-overlap gates and 1.10 uA of pre-drivers (this design, extracted run). These add up to more
than the 1.13 uA that VDD carries, because part of the pre-drivers' charge reaches VDRV through the output PMOS's
gate-to-source capacitance. The other blocks and the hold's leakage take less than 0.02 uA.

An ideal four-stage pump takes its output current from the input once and four times more through the phases, so it
would draw 5 x 2.1 = 10.5 uA. The table sets the order of the losses:

- Backward conduction in the last stage. During the non-overlap gap both flying nodes of a stage are low and both of
  its PMOS are on. In the first three stages the PMOS drain is the next stage's input, which is isolated in the gap,
  so little charge flows. In the last stage the drain is the hold, and with 48 um PMOS it drained 7.16 uA back
  into the flying nodes, which the phases then pumped up again. At 12 um the same loss is 4.06 uA. The loss falls with
  the width, but the forward bias of the last stage's junctions rises and the delivery at ss falls (see Design failures,
  section Last pump stage drained the hold in the non-overlap gap).
- The rest of the output stages' current beyond the ideal drive, 6.5 uA on the schematic. It holds the backward charge
  that the phases pump up again and the charge on the switches' gates and junctions, the wire loads and the lines, and it
  scales with f.
- The drawn pump's wiring, 2.61 uA (extracted against schematic), most of it the MIM bottom plates on the phase lines
  (about 0.58 pF each to VSS) and the flying nodes' own capacitance to VSS. The redrawn pump cut the PHI1 to PHI2
  capacitance from 447 to 107 fF and the coupling between the branches of a stage from 154 to 47 fF, which took the
  layout's share from 2.98 to 2.61 uA.
- The output stages' crossing current is 0.12 uA, so break-before-make output stages would gain nothing here.
- The oscillator core, 1.13 uA, most of it the pre-drivers charging the output stages' gates.

The efficiency row itself (efficiency testbench, `signoff sim signoff/esscoldstart.toml efficiency --corner tt`) reads
43.25 % on this design, with 12.28 uW from the cell and the hold at 2.650 V, against 36.84 % on 2603909. The attempts
toward the 50 % of the stretch row are in Design failures, section Efficiency at 2 uA short of 50 %.
