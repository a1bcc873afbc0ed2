Power at the efficiency point
=============================

The specification's efficiency row is read at tt, 27 C, VIN 0.6 V, with 2 uA drawn from the hold and TEST high, so the
pump runs on. We split the cell's current there with the power testbench (benches/power.sp, `make power`). It wires the
blocks as the top does, with a sense source on each branch of VSW (the oscillator's core on VDD, its output stages on
VDRV, the pump's input with its well junctions) and one on the pump's output. The hold is pre-charged near its settled
level, released at 40 us, and every figure is an average over 60 clock periods from 100 us. `make power` runs it twice:
once with the pump's schematic, where the switches' channel currents are read as well, and once with the drawn pump's
extracted netlist. The efficiency is read as the efficiency testbench reads it, the load's power over the cell's.
The columns before the change come from `make power` on commit f67406d, whose design is that of 1942623 with the
non-overlap gap, and those after it from `make power` on commit 142c4ba, whose output stages are break-before-make and
whose lines cross at mid swing.

Where the current goes
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Item, uA unless marked
     - before, schematic
     - before, extracted
     - after, schematic
     - after, extracted
   * - cell current
     - 18.15
     - 20.73
     - 14.65
     - 16.93
   * - hold, V
     - 2.677
     - 2.649
     - 2.687
     - 2.667
   * - efficiency, %
     - 50.1
     - 43.4
     - 62.1
     - 53.6
   * - clock frequency, MHz
     - 1.436
     - 1.436
     - 1.188
     - 1.188
   * - oscillator core (VDD)
     - 1.14
     - 1.13
     - 1.08
     - 1.08
   * - output stages (VDRV)
     - 14.90
     - 17.49
     - 11.43
     - 13.71
   * - pump input (first stage)
     - 2.11
     - 2.10
     - 2.14
     - 2.12
   * - pump output
     - 2.11
     - 2.10
     - 2.13
     - 2.11
   * - ideal drive, 4 x pump output
     - 8.43
     - 8.42
     - 8.53
     - 8.42
   * - crossing current of the output stages
     - 0.13
     - 0.12
     - 0.08
     - 0.08
   * - backward charge in the pump's switches, all stages
     - 7.37
     - not read
     - 1.51
     - not read
   * - backward charge, last stage's PMOS
     - 4.05
     - not read
     - 0.07
     - not read

An extracted pump numbers its devices in extraction order, so the switches' backward charge is read on the schematic
alone. After the change the oscillator's core splits, from its PMOS channel currents, into 0.10 uA of bias and start-up,
0.08 uA of ring, 0.20 uA of clock, off senses and non-overlap gates and 1.39 uA of pre-drivers and gate drivers
(extracted run). These add up to more than the 1.08 uA that VDD carries, because part of the drivers' charge reaches
VDRV through the output PMOS's gate-to-source capacitance. The other blocks and the hold's leakage take less than
0.02 uA.

An ideal four-stage pump takes its output current from the input once and four times more through the phases, so it
would draw 5 x 2.1 = 10.5 uA. Before the change the largest loss was backward conduction in the non-overlap gap. Both
phases were low there, both flying nodes of every stage sat near its input, and every PMOS saw VIN with its source on
the stage output. The switches passed 7.37 uA backward, 4.05 uA of it in the last stage's PMOS, whose drain is the hold,
and the phases pumped that charge up again.

Two changes went in:

- Break-before-make output stages whose lines cross at mid swing. The falling line's NMOS and the rising line's PMOS
  turn on together once the other pair is off, so there is no gap with both lines low. The backward charge fell from
  7.37 to 1.51 uA on the schematic, and the last stage's PMOS from 4.05 to 0.07 uA. Stage 1 now passes the most, 0.71 uA,
  most of it in its NMOS while both lines are above mid swing for about 1 ns at each edge.
- A ring 17 % slower, 1.19 MHz at tt and 0.72 MHz at ss. Everything that is left beyond the ideal drive scales with f:
  the charge on the switches' gates and junctions, the lines, the wire loads and the drawn pump's MIM bottom plates. The
  pump's delivery at ss, which sets the clock, falls from 4.24 to 3.88 uA.

The output stages now draw 13.71 uA on the extracted pump against 8.42 uA of ideal drive. The drawn pump's wiring adds
2.28 uA (extracted against schematic), most of it the MIM bottom plates on the phase lines (about 0.58 pF each to VSS)
and the flying nodes' own capacitance to VSS.

The efficiency row itself (efficiency testbench, `signoff sim signoff/esscoldstart.toml efficiency --corner tt`, on
142c4ba) reads 52.88 %, against 43.25 % before. The design target of 16.5 uA from the cell assumed a 2.5 V hold. The
hold settles at 2.667 V, so 16.93 uA gives 53.6 % in the power testbench. The attempts are in Design failures, section
Efficiency at 2 uA short of 50 %.

Output stages by line state
---------------------------

VDRV feeds only the output stages, so its charge can be split by what the lines are doing while it flows. The split
reads PHI1, PHI2, VDRV and VDRV's sense current and nothing inside the oscillator, so it reads the same on any oscillator
that keeps its ports. Mid swing is half of VDRV at each instant. VDRV is VSW behind a zero-volt sense source, so mid
swing follows VSW as it sags on each edge. At every instant the lines are in one of four states:

- PHI1 alone above mid swing, with PHI2 below
- PHI2 alone above mid swing, with PHI1 below
- both lines above mid swing
- both lines below mid swing

The testbench writes the four waveforms and its window, and tools/power_split.py integrates VDRV's current over each
state. Each mid-swing crossing is found by linear interpolation between time points and the integral is split there, so
a state that lasts less than a time step is still counted. Each state's charge is given as an average current over the
60 periods, and the time spent with both lines on the same side is given per period. The charge drawn while one line
alone is above mid swing is that line's own charge per period. The charge drawn while both lines are on the same side is
what a change to the output stages can move without touching the pump. The four add up to the output stages' figure
within 0.01 uA, the difference being the part of an edge that meas avg leaves out at each end of the window.

The backward charge in the pump's switches is also read per stage, as the sum of the stage's PMOS and NMOS figures, on
the schematic only. The columns before come from `make power` on commit f67406d, which adds this split to the testbench of
1942623 and leaves the design as it was, and those after from `make power` on commit 142c4ba. On f67406d the schematic
run took 65.6 s of CPU time and the extracted run 105.6 s, and on 142c4ba both took 204 s (user and system).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Item, uA unless marked (figure)
     - before, schematic
     - before, extracted
     - after, schematic
     - after, extracted
   * - clock frequency, MHz (f_mhz)
     - 1.436
     - 1.436
     - 1.188
     - 1.188
   * - cell current (icell_ua)
     - 18.15
     - 20.73
     - 14.65
     - 16.93
   * - efficiency, % (eta_pct)
     - 50.1
     - 43.4
     - 62.1
     - 53.6
   * - output stages (idrv_ua)
     - 14.90
     - 17.49
     - 11.43
     - 13.71
   * - PHI1 alone above mid swing (idrv_phi1_ua)
     - 7.29
     - 8.21
     - 5.43
     - 6.20
   * - PHI2 alone above mid swing (idrv_phi2_ua)
     - 7.13
     - 8.14
     - 5.42
     - 6.14
   * - both lines above mid swing (idrv_both_high_ua)
     - 0.00
     - 0.00
     - 0.57
     - 1.39
   * - both lines below mid swing (idrv_both_low_ua)
     - 0.48
     - 1.14
     - 0.03
     - 0.00
   * - both above, ns a period (t_both_high_ns)
     - 0.0
     - 0.0
     - 2.5
     - 5.1
   * - both below, ns a period (t_both_low_ns)
     - 48.6
     - 53.3
     - 0.2
     - 0.0
   * - backward charge, stage 1 (ibackward_stage1_ua)
     - 0.64
     - not read
     - 0.71
     - not read
   * - backward charge, stage 2 (ibackward_stage2_ua)
     - 0.95
     - not read
     - 0.30
     - not read
   * - backward charge, stage 3 (ibackward_stage3_ua)
     - 1.07
     - not read
     - 0.29
     - not read
   * - backward charge, stage 4 (ibackward_stage4_ua)
     - 4.70
     - not read
     - 0.21
     - not read
   * - backward charge, last stage's PMOS (ibackward_p4_ua)
     - 4.05
     - not read
     - 0.07
     - not read
   * - backward charge, all stages (ibackward_ua)
     - 7.37
     - not read
     - 1.51
     - not read

Before the change both lines sat low for about 24 ns twice a period and were never both high. The output
PMOS are off in the gap, so the both-low charge is only the lower half of each rising edge. The extracted pump adds the
MIM bottom plates to each line, which raises that share from 0.48 to 1.14 uA. The gap's real cost, the backward charge
that the stages pass while both flying nodes are low, is drawn from VDRV only when the next phase pumps it up again, so
it appears in the lines' own charge and not in the both-low state. After the change the lines are both high for 2.5 ns a
period on the schematic and 5.1 ns on the extracted pump, and VDRV draws 0.57 and 1.39 uA then.

We do not read a line's capacitance times its swing from its rising edge. The edge takes about 8 ns from 10 to 90 % of
VDRV, which the testbench's 5 ns step covers with about two time points. Most of a line's charge also flows after the
edge, while the flying capacitors pass charge through the switches to the next stage. In the schematic run a line has
drawn about 1.9 of its 5.1 pC a period 20 ns after it crossed mid swing. The edge alone would therefore be a coarse
reading of a small part of the charge.

The oscillator core's split and the crossing current read the oscillator's devices by name (XMPo1, XMNo1, XMPo2, XMNo2
and the PMOS of the core), so they must follow any change to those names. The split by line state needs no such change.
