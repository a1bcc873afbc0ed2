Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the specification and the plan alone, worked
concrete cases at the worst corner by hand from the kit's model cards, and reported only faults they could show. Nothing
was simulated in the review. The first table holds the first review and the second the cases of a later reading of the
same plan. The third holds the review of the first cut, whose cases come from its simulations, and the fourth the reading
of the stopped-pump change that followed. RV-7 to RV-10 come from a review of the complete design, with their runs. The
next table gives every binding row before and after the changes made for the stretch rows. The section on the
lower-threshold option and the boost model holds their reading, with every binding row before and after it. The section
on the crossing at mid swing holds DR-20 to DR-22, read with the plan before the oscillator's output stages were
changed, and the last section the review repairs RV-11 to RV-14, followed by every binding row before and after the
crossing oscillator. Each fix is in the design or its benches, and no limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ss, 0 C, VIN 0.6 V, hold at 1.95 V: with f at 0.6 of typical the pump gives 1.7 to 2.5 uA once five times the
       VSW drop is taken from its open-circuit level.
     - serious
     - f C of at least 11 uS per stage and branch measured at ss 0 C (about 14 uS at tt), open-circuit level net of the
       VSW drop, 3.5 uA target at ss 0 C.
     - pump_delivery at every corner; f_mhz of the oscillator bench at ss
   * - DR-2
     - pfet_01v8_lvt has a threshold of 0.62 to 0.70 V at ss 0 C against a 0.6 V gate drive, so a switch sized at tt
       drops too much there, and one widened for ss leaks 0.35 to 1.2 uA at ff 70 C, VIN 0.8 V.
     - serious
     - One budget line on one device: at most 20 mV at ss 0 C and 150 nA at ff 70 C, VIN 0.8 V, with its gate kept
       between 0 and VIN.
     - quiescent at 70 C, VIN 0.6 and 0.8 V, every corner; pump_delivery at ss
   * - DR-3
     - tt, 2 MHz, 4 uA out: the pre-drivers of an output stage matched to the switch draw 1.5 to 2.7 uA alone.
     - serious
     - The output stage follows the output current and the pre-drivers follow f, so f is the lowest the MIM area allows
       (about 1 MHz with 14 pF), with R x 4C <= T/10 at ss 0 C.
     - osc_current at tt; pump_delivery at ss
   * - DR-4
     - A CMOS Schmitt fed from the hold trips near VHOLD / 2 with a gain of 7 to 15 on every threshold shift, 1.27 to
       1.96 V over corners before mismatch.
     - serious
     - NMOS-input Schmitt against a pull-up the divider does not drive (gain about 2), input device of at least 4 um2,
       divider of at least 2 pF.
     - det_threshold at every corner; det_threshold_mismatch, 30 samples at each corner
   * - DR-5
     - After a brown-out the level shift lets go near 0.7 V while a cross-coupled latch holds its state to about 0.2 V,
       so the hold parks near 0.8 V with EN high. A latch that powers up set does the same.
     - serious
     - A BOR Schmitt on a lower divider tap (0.95 to 1.25 V) holds the latch clear, the latch is skewed toward clear, and
       only the hold domain can hold the switch off.
     - detector bench: the 2.0, 0.5, 2.0 V sequence (rearm) and the forced-set start (forced_clear)
   * - DR-6
     - A 0.3 V forward-bias limit inside the ratings figure reads 170 to 200 % on a healthy pump, because backward body
       bias forward-biases each conducting switch by its own drop.
     - serious
     - The ratings figure holds the breakdown ratings, with junctions in reverse. Forward bias is bounded apart, by its
       junction charge (5 % of the pumped charge) and the model range (0.3 V steady) at the delivery point.
     - ratings, from an empty and from a 4.0 V hold; fwd_mv and body_charge_pct of the pump bench
   * - DR-7
     - The divider's middle nodes touch only MIM plates and thick-oxide gates, so the operating point is singular and
       ngspice falls back to a transient one that leaves the latch metastable.
     - serious
     - Every transient starts from the all-dark state with uic and prints the latch nodes at its start.
     - that print in every bench; forced_clear of the detector bench
   * - DR-8
     - At VIN 0.45 V the pump never reaches the threshold, yet EN from the deck's threshold run and a failed measure
       that keeps its old value would read as a hand-off.
     - serious
     - Each analysis has its own measure names and drops the vectors before it, and handoff comes from the final run's
       end state.
     - test that runs the coldstart bench with the cell dark and expects handoff = 0
   * - DR-9
     - A 5 V device gated by the 0.6 V switch gate is 0.25 V below threshold at ss 0 C, so EN cannot sense the switch.
     - minor
     - EN through a hold-domain delay of at least twice the switch's turn-off time at ss 0 C.
     - quiescent; gate_at_en_v of the coldstart bench
   * - DR-10
     - A top-plate parasitic of 14 % of C costs 3.6 uW at 2 uA out, about 43 % efficiency.
     - minor
     - Top-plate parasitic at most 5 % of C.
     - stretch_efficiency (printed, gates nothing)
   * - DR-11
     - The model bench and its fault reruns and the settling of a 200 pF hold add up to about 160 CPU minutes.
     - minor
     - Budget of 160 CPU minutes (about 25 minutes on 8 cores), pump curve as one staircase transient.
     - the wall time of CI in the README: 1515 s on 8 cores with the model bench and both circuit faults (7bf0cbb)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The divider taps have no DC path. With hand-off done and the hold kept at 1.65 V, 10 fA of leakage takes 0.4 V
       from a 2 pF tap in 80 s. The BOR then clears the latch and EN falls, and the DET tap's threshold moves to about
       2.5 V, which the ss pump never reaches. Charge left by fabrication does the same.
     - serious
     - A DC path across each divider capacitor at the capacitors' ratio, stronger than junction leakage.
     - tap_error_mv of the detector bench (offset charge and leakage on the taps)
   * - SR-2
     - After hand-off the hold capacitor alone feeds the latch, the detector and the load. From 1.65 V to the 1.1 V BOR
       level it lasts about 92 us with 1 uA of load, after which EN falls and the pump restarts.
     - serious
     - The port table states that the converter must take over VHOLD and keep it above the highest BOR level, and within
       what time. The model is to report that time at the worst corner.
     - README port table: bridge_us of the model testbench, 69 us at ff with 1 uA (CI run of 7bf0cbb)
   * - SR-3
     - The ratings bench kept TEST high in both runs, so the hand-off from a 4 V hold, with VSW at 0 V under the switch,
       was never stressed.
     - serious
     - The stress bench releases TEST with the hold at 4.0 V and judges the hand-off. The switch's well stays within
       the 1.95 V rating.
     - ratings (run from the 4.0 V hold)
   * - SR-4
     - TEST had no defined high level. A 1.8 V high into a gate supplied by a 4 V hold may read low, and the latch then
       sets while TEST is high.
     - serious
     - TEST is a 1.8 V logic input, high at 1.2 V or more and low at 0.4 V or less, for VHOLD from 0 to 4 V, and the
       benches drive it at 1.2 V.
     - pump, stress and efficiency benches
   * - SR-5
     - If the model's pump staircase contains the 1.5 V point, the model agreement compares that point with itself and
       reads 0 % at every corner.
     - serious
     - The staircase leaves 1.5 V out, and the reference is a separate settled transistor run at a 1.5 V hold.
     - model_agreement: staircase levels 0.3 to 2.2 V without 1.5 V, and benches/model_reference.sp at 1.5 V

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - Stress testbench, tt, 0 C, VIN 0.8 V, TEST released with the hold at 4.0 V: once the switch opens, VSW and the lower
       stages discharge while the pump's output stays on the hold, and stage 4's NMOS sees 3.24 V from gate to source
       (166 %). The same holds whenever the converter keeps VHOLD above 1.95 V after hand-off.
     - serious
     - A g5v0d10v5 output disconnect in ess_handoff between VPUMP and VH, W/L 30, with a switched n-well, a gate that
       falls only while the latch is clear and a comparator sees VPUMP at VH, a PMOS from VH that holds it off while
       VPUMP is a threshold below VH, and a native pull-down for the cold start. VSW is clamped once EN is up.
     - ratings (both starts, settled); stopped_ratings; retest_ratings; retest_disconnect_off; stopped_hold_current;
       disconnect_drop; disconnect_startup_cost
   * - RV-2
     - ratings gave no value at its only corner (ff, 0 C, VIN 0.8 V): the stress run stopped with "Timestep too small",
       reported on the TEST receiver.
     - serious
     - The cause was the kit's ps2dn card, which breaks above 0.27 V of forward bias, on a stage output dragged below
       VSS. With the disconnect no stage output goes below VSS. No solver option was changed.
     - ratings, which now gives a value from both starts
   * - RV-3
     - det_tap_recovery missed at ss, 0 C (296 mV): the 5 V PMOS tap chain passes about 0.3 pA a segment there.
     - serious
     - A chain of five pfet_01v8_lvt (0.8 V each at a 4 V hold), with two trim MIMs that bring the capacitive ratio to
       the chain's, so the taps' ratio does not depend on the ramp rate.
     - det_tap_recovery and det_threshold_recovered at every corner; the threshold and mismatch rows
   * - RV-4
     - The quiescent window reads -27 nA at tt and ss, because the switch's well is still rising 20 us after EN and
       returns charge to the cell.
     - minor
     - The specification's row is kept as it is. An own row reads the last 10 us of 200 us after EN, at 70 C and VIN 0.6
       and 0.8 V, with a converter stand-in keeping the hold up.
     - quiescent_late at every corner
   * - RV-5
     - No testbench restarted the VIN side after a brown-out: the detector testbench loads VSW with a resistor.
     - minor
     - A whole-circuit run with 1 uA of load and no converter: the hold falls to the BOR level, EN falls, the pump starts
       again and EN rises a second time.
     - brownout_restart at every corner
   * - RV-6
     - The README's results mixed runs.
     - minor
     - Every figure in the results table comes from the one run that the table names.
     - README
   * - RV-7
     - The pending rows on forward body bias (502 and 507 mV at the VIN 0.8 V crossings, 364 mV at tt with a 1.5 V hold)
       judge only the junction's charge. The NMOS drain, its p-well and its deep n-well form a vertical NPN, and
       forward-biased by 0.5 V it returns collector current from the stage output to the flying node.
     - minor
     - The kit's sky130_fd_pr__npn_05v5 is swept per um2 of emitter (`make npn`) and scaled to the drawn 23.2 um2
       drain, at the worst bias of any pump junction held for the whole period. On the redrawn pump the biases read 487,
       509 and 382 mV, and the bound is 133 nA at ss_hot_high (0.8 % of the delivery), 0.82 nA at ff_cold_high and
       0.12 nA at tt. The pending rows state it.
     - doc/crossings.rst, section Misses; the pending rows on forward bias
   * - RV-8
     - ff, 0 C, VIN 0.8 V, TEST raised at 6 ms, with a 1 us step limit while the clocks run: the oscillator's NAND stack
       nodes carry only their junctions (about 0.2 fF), and stack1 reads 61.3 V and stack2 41.5 V, with several hundred
       points above 1 V. The values come from the solver, not the circuit, yet a ratings check reads them as they are.
     - minor
     - Every internal node of ess_osc, ess_det and ess_handoff has a wire estimate to VSS among its block's wire loads:
       0.5 fF on a stack, head or foot node, 1 to 2 fF on a local gate node and 3 to 5 fF on a bias or gate line that
       crosses the block. The estimates alone do not cure the fault, because the same run still reads 10.8 V on stack1
       and 6.8 V on stack2. Every testbench that allows a 1 us step keeps the step under 16 ns while the clocks run and
       checks that both phases are below 0.1 V outside its guards.
     - oscillator, clocks, detector and coldstart at tt, which move by little (table below); the stopped testbench at
       ff, 0 C, VIN 0.8 V, where stack1 and stack2 never rise above VSW
   * - RV-9
     - The port table asks that VHOLD stay at or below 1.95 V with TEST high wherever the light can fail (DR-13), and no
       testbench ran that state.
     - minor
     - The stopped testbench lets the cell go dark after its retest window, with TEST still high and the hold kept at
       4.0 V, and runs until no pump node moves by more than 1 mV in 10 us (about 3.2 ms after the dark edge). The
       worst pair is the hold capacitor's plates at 4.0 V (80 %), and the pump's worst is a gate to drain pair at
       1.49 V (77 %). The pump never reaches a 4.0 V hold, so the disconnect is already off when the cell goes dark and
       the window does not test the case that the condition guards. The condition stays in the pin table.
     - dark_test_ratings, 79.99 % at ff, 0 C, VIN 0.8 V
   * - RV-10
     - The whole `.ci/run` took about 150 CPU minutes, 44 of them in osc_gap_mismatch's 90 runs of the clocks testbench
       and 27 in the model fault's rerun of the model testbench at three corners. A later machine may have 2 cores.
     - minor
     - The clocks testbench brings the cell and hold up in 1 us and reads its window from 24 to 30 us, once the pump has
       filled its flying caps (the old window at 25 us still caught the fill at ss). The model testbench uses 28 us
       staircase levels and a 30-period reference from 55 us, and runs the transistor cold start only at tt, where
       model_coldstart reads it. Both use the KLU solver. Rows, samples, corners and measures are unchanged. The CI run of
       e64393d took 106.3 CPU minutes in all, and a later run of 702ef8e with the same figures 136.2, every testbench
       25 to 45 % slower on a busier host. The budget is not held with margin, which signoff/pending lists.
     - doc/cpu.rst, the CPU time of each testbench in the CI run that the README names

The RV-8 run is a copy of the stopped testbench's run deck with its step guards taken out and its end at 6.2 ms, run by
ngspice at ff, 0 C, VIN 0.8 V, once with the wire loads of 2603909 and once with the new ones. In the stopped testbench
itself (`signoff sim signoff/esscoldstart.toml stopped --corner ff --at vdd=0.8 --at temp=0`), stack1 and stack2 go
down to -0.29 and -0.33 V while the clocks run, as before (-0.34 V). That is gate coupling onto a stack node left
floating, clamped by its junction, and the oscillator's worst pair reaches 55 % of its rating.

The figures below come from `signoff sim signoff/esscoldstart.toml BENCH --corner tt` for the first four testbenches
and from the stopped testbench's run above, before (2603909) and after the wire estimates. The clocks figures are over
the 30 mismatch samples. The non-overlap gap grows by about 2 ns because the sense, NAND and pre-driver nodes now carry
their wire, and those nodes set the gap.

.. list-table::
   :header-rows: 1
   :widths: 14 34 13 13

   * - Testbench
     - Figure
     - Before
     - After
   * - oscillator
     - f_mhz, MHz
     - 1.417
     - 1.437
   * - oscillator
     - icore_ua (osc_current), uA
     - 1.102
     - 1.124
   * - oscillator
     - start_us (osc_startup), us
     - 0.867
     - 0.791
   * - clocks
     - gap_ns (osc_gap_mismatch), least and mean, ns
     - 12.13, 14.15
     - 13.95, 16.23
   * - clocks
     - f_mhz, mean, MHz
     - 1.375
     - 1.396
   * - detector
     - vth_rise_v (det_threshold), V
     - 1.6028
     - 1.6036
   * - detector
     - hyst_mv (det_hysteresis), mV
     - 78.09
     - 78.18
   * - detector
     - idet_na (det_current), nA
     - 40.63
     - 40.62
   * - detector
     - vth_after_recovery_v (det_threshold_recovered), V
     - 1.6003
     - 1.5999
   * - coldstart
     - threshold_v, V
     - 1.6259
     - 1.6263
   * - coldstart
     - enable_us, us
     - 21.36
     - 21.48
   * - coldstart
     - iin_off_na (quiescent), 70 C, VIN 0.8 V, nA
     - 24.19
     - 23.79
   * - coldstart
     - iin_late_na (quiescent_late), 70 C, VIN 0.8 V, nA
     - 23.85
     - 23.43
   * - stopped
     - stopped_pct and retest_pct, %
     - 89.25
     - 89.27
   * - stopped
     - retest_gate_v (retest_disconnect_off), V
     - 0.0139
     - 0.0143

Review of the stopped-pump change
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - The stopped pump carries the hold after hand-off (RV-1).
     - serious
     - The output disconnect, opened by the latch.
     - ratings from both starts, settled; stopped_ratings
   * - DR-13
     - ff, 0 C, TEST high, hold pre-charged to 4.0 V with the cell dark: a disconnect that is on whenever the latch is
       clear puts 4.0 V on stage 4's PMOS. The same happens when TEST is raised after a hand-off while the converter
       keeps 4 V.
     - serious
     - The PMOS from VH to the disconnect's gate, with its gate on VPUMP, and the comparator keep the disconnect off
       until VPUMP has reached VH. The state left to the user (TEST high, hold pumped above 1.95 V, cell going dark) is a
       condition of use in the pin table.
     - ratings from the pre-charged start; retest_ratings; retest_disconnect_off
   * - DR-14
     - ss, 0 C: a disconnect of W/L 10 needs VPUMP near 1.4 V before it conducts the pump's current, which adds 31 % to
       the start-up time.
     - minor
     - W/L 30, and the start-up cost measured as a share of the whole cold start.
     - disconnect_startup_cost at ss; disconnect_drop at every corner

Changes for the stretch rows
----------------------------

Three changes went in while we worked on the stretch rows: the last pump stage with 12 um PMOS (Design failures,
section Last pump stage drained the hold in the non-overlap gap), the pump redrawn with its phase lines and straps in
the gaps between the capacitor units, and the wire estimates of RV-8. The charge sharing between the phases that the
plan names was not built (Design failures, section Efficiency at 2 uA short of 50 %), so no new block, port or mode
needed a reading of its own. The table gives the worst figure of every binding row, and of the own rows that the
changes touch, before (CI run of 7bf0cbb, whose blocks are those of 2603909) and after (CI run of e64393d). Every row
stays met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Row
     - Before
     - After
   * - function_tt, function
     - 1
     - 1
   * - quiescent, nA
     - 188.6
     - 188.1
   * - ratings, %
     - 89.24
     - 89.24
   * - pump_delivery, uA
     - 4.548
     - 4.599
   * - osc_current, uA
     - 1.102
     - 1.135
   * - osc_startup, us
     - 1.542
     - 0.888
   * - det_threshold, V
     - 1.562
     - 1.562
   * - det_threshold_mismatch, V
     - 1.517
     - 1.520
   * - det_hysteresis, mV
     - 69.47
     - 68.05
   * - det_hysteresis_mismatch, mV
     - 61.11
     - 61.11
   * - det_current, nA
     - 172.6
     - 172.6
   * - startup, us
     - 109.8
     - 109.7
   * - model_agreement, %
     - 1.851
     - 1.700
   * - quiescent_late (own), nA
     - 179.7
     - 178.7
   * - pump_forward_bias (own), mV
     - 269.2
     - 273.1
   * - osc_gap_mismatch (own), ns
     - 5.990
     - 7.540
   * - disconnect_drop (own), mV
     - 5.911
     - 6.383
   * - stretch_efficiency, %
     - 36.84
     - 43.25
   * - stretch_vin_045
     - 0
     - 0

Lower-threshold option and boost hand-off model
-----------------------------------------------

The lower-threshold option (a LOWTH strap, a third divider tap and a second hand-off Schmitt) and the boost hand-off
model were read before they were built by one reviewer who had no part in them, with the specification and the plan
alone. Nothing was simulated in that reading, and its figures are hand calculations from the plan's numbers. The
detector as built differs from the plan in one detail: the strap selects a Schmitt by footing it, so the idle Schmitt
never switches, and DET is the OR of both outputs (Design failures, section Idle Schmitt's edge set the latch in the
solver). The figures below come from the CI run of a8c451e, over 3 corners and 30 mismatch samples at each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - The gap from the lower falling threshold to BOR: 1.20 V less 40 mV of hysteresis against the top of the BOR
       window (1.25 V) is -90 mV. Worked per sample at ff 70 C with a 4 um2 input and a copied hysteresis, 47 to 89 mV
       against 100 mV.
     - serious
     - The row compares each sample's falling threshold with the higher of its own two BOR levels in the same run. The
       lower and BOR Schmitts have 16.6 um2 of input gate, and the divider (31 units of 0.65 pF) keeps each gate under
       1 % of its tap. The lower Schmitt's hysteresis legs (five to three) are its own, sized on the gap at ss and the
       hysteresis at ff. The gap reads 147.3 to 209.6 mV, and the lower hysteresis 68.8 to 114.5 mV.
     - det_lower_bor_gap and det_lower_bor_gap_mismatch at every corner; det_bor_level_mismatch prints BOR's spread
   * - DR-16
     - +-9.1 % and +-3.6 % of 1.35 V give 1.178 to 1.522 V, outside the 1.20 to 1.50 V window at both ends.
     - serious
     - The window rests on the measured tracking of the trips on one divider and on the larger input device. The
       lower threshold reads 1.357 to 1.402 V, and BOR 1.088 to 1.130 V.
     - det_lower_threshold and det_lower_threshold_mismatch at every corner
   * - DR-17
     - tt, lower mode, 22 uH, 100 ns, 100 kHz: the ideal discontinuous-mode form gives 10.9 uA where the cell's 200 ohm
       and a 0.5 V rectifier leave about 2.4 uA, and the form holds only while the inductor empties within a period.
     - serious
     - The model steps each switching cycle through the cell's series resistance and the converter's input capacitor,
       with the rectifier's drop, and stops with an error past the discontinuous-mode limit. The testbench's stand-in
       has the same parts.
     - the boost model's tests; boost_model_agreement at tt

The table gives the worst figure of every binding row, and of the own rows that the change touches, before (CI run of
e64393d) and after (CI run of a8c451e). Every row stays met at every corner. Two figures moved by more than their
runs' spread:

- pump_delivery at ss fell from 4.599 to 4.224 uA. The pump testbench ramps the hold in 20 us, and at ss the detector's
  bias takes about 70 us to settle after that, drawing about 0.38 uA from the hold in the delivery window. The lower
  Schmitt's legs add about half to the bias node's load, which lengthens the settling (Design failures, section
  Detector bias slow to start after a fast hold ramp). The row keeps 69 % margin, above the plan's 3.5 uA target.
- det_tap_recovery at ss rose from 4.35 to 50.0 mV. The new middle tap is held by a chain that carries less than the
  simulator's junction gmin at ss, 0 C (Design failures, section Third tap's chain pulled the outer taps off their
  ratio). The outer taps read 11 and 9 mV.

ratings keeps 89.24 % at ff, 0 C, VIN 0.8 V, the same before and after, which is 10.8 % under its limit, as it was.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Row
     - Before
     - After
   * - function_tt, function
     - 1
     - 1
   * - quiescent, nA
     - 188.1
     - 188.9
   * - ratings, %
     - 89.24
     - 89.24
   * - pump_delivery, uA
     - 4.599
     - 4.224
   * - osc_current, uA
     - 1.135
     - 1.135
   * - osc_startup, us
     - 0.888
     - 0.888
   * - det_threshold, V
     - 1.562
     - 1.560
   * - det_threshold_mismatch, V
     - 1.520
     - 1.530
   * - det_hysteresis, mV
     - 68.05
     - 68.32
   * - det_hysteresis_mismatch, mV
     - 61.11
     - 62.21
   * - det_current, nA
     - 172.6
     - 172.3
   * - startup, us
     - 109.7
     - 113.6
   * - model_agreement, %
     - 1.700
     - 0.682
   * - det_tap_recovery (own), mV
     - 4.347
     - 50.00
   * - det_threshold_recovered (own), V
     - 1.560
     - 1.558
   * - pump_forward_bias (own), mV
     - 273.1
     - 270.9
   * - quiescent_late (own), nA
     - 178.7
     - 179.9
   * - disconnect_startup_cost (own), %
     - 4.624
     - 4.240
   * - model_coldstart (own), %
     - 0.2065
     - 0.5837
   * - stretch_efficiency, %
     - 43.25
     - 43.19

Crossing at mid swing
---------------------

The oscillator's output stages are break-before-make with separate PMOS and NMOS gate drives. A pulls PHI1 up and PHI2
down and B the reverse, and each waits until the other pair's real gates are off (two NAND3 gates on the clock and four
off senses). The falling line's NMOS and the rising line's PMOS are then made together, so the lines cross near VIN / 2
within one edge and the gap in which both sat low is gone. The ring is 17 % slower than before (1.19 MHz at tt, 0.72 MHz
at ss), which spends part of pump_delivery's margin at ss for the efficiency row. DR-20 to DR-22 were read with the
plan before this was built. The figures in the table come from the testbench runs named there on commit 142c4ba, and the
rows' figures over 3 corners and 30 mismatch samples from the CI run named below the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-20
     - A share switch between the lines in the gap sees the flying caps' top plates still held by switches with time
       constants of 6 to 70 ns, so it moves pumped charge backward through every stage, and one fast enough to leave
       them floating needs a switch as wide as an output stage.
     - serious
     - No share switch. Break-before-make output stages, with the falling line's NMOS and the rising line's PMOS made
       together. The backward charge in the pump's switches fell from 7.37 to 1.51 uA on the schematic, the last
       stage's PMOS from 4.05 to 0.07 uA (`make power`). The crossing is read as the time with both lines above and both
       below VIN / 2, with limits of 6 ns (stage 1's NMOS, the fastest switch, about 6 ns) and 12 ns (the inner stages'
       PMOS, about 12 ns). An output stage's PMOS and NMOS never conduct together. A first cut with 1 um inverters in
       the make path spread the crossing over mismatch at ss from 12.3 ns high to 15.4 ns low, so those inverters are
       now 3/2 and 4 um (Design failures, section Crossing spread over mismatch at ss).
     - osc_both_high_mismatch, osc_both_low_mismatch, osc_no_crowbar and osc_no_crowbar_mismatch at every corner; the
       power testbench's backward charge per stage; the planted fault osc_pmos_from_clock
   * - DR-21
     - The efficiency target counted switch current as cell current: with the backward charge cut to 2 uA the cell
       still drew 15.1 to 16.2 uA.
     - serious
     - The power testbench splits VDRV's charge by line state and gives the backward charge per stage (Power at the
       efficiency point). The crossing alone took the extracted efficiency point from 20.78 to 19.07 uA (47.9 %). The
       second lever was the clock: the ring is 17 % slower, since what is left beyond the ideal drive scales with f,
       and the extracted point reads 16.93 uA with the hold at 2.667 V (53.6 %), against the target's 16.5 uA at 2.5 V.
       The efficiency testbench reads 52.88 %. pump_delivery at ss fell from 4.24 to 3.88 uA, above the 3.5 uA target.
     - stretch_efficiency; the power note's table
   * - DR-22
     - CPU over budget (135.8 CPU minutes against 120), and the drawn blocks will add to it.
     - serious
     - The 90 clocks runs of the crossing rows took 14.5 CPU minutes in one `signoff sim` with four workers, against 27 to
       32 minutes for the gap row's. The kernel's count of the whole `.ci/run` is the budget's figure (RV-12).
     - the kernel's count printed by CI; doc/cpu.rst

Review repairs
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-11
     - The TEST-dark window keeps the hold at 4.0 V, which the pump never reaches, so the output disconnect is already
       off when the cell goes dark and the window misses the case that the pin table's TEST condition guards.
     - minor
     - A short testbench (dark_on) keeps the hold at 3.0 V through 1 kohm with TEST high, gives no figure unless the
       disconnect conducts over the last 10 us before the dark edge (its gate at least 2.99 V below the hold against a
       0.84 V threshold), and judges every terminal pair until the pump settles. The worst pair is a last-stage flying
       capacitor at 3.04 V, 61 % of its rating, and the worst transistor pair reaches 55 %. With dark_test_ratings at
       80.0 % for a 4.0 V hold, the pin table drops the TEST condition.
     - dark_test_ratings_on at ff, 0 C, VIN 0.8 V, 60.63 % in `signoff sim signoff/esscoldstart.toml dark_on --corner
       ff --at vdd=0.8 --at temp=0` on b3caeee, 39 CPU seconds
   * - RV-12
     - The folder count of CPU time follows the host's load (106.3 and 136.2 minutes for the same figures).
     - minor
     - `.ci/run` prints the kernel's count of the whole run, and doc/cpu.rst gives it as the budget's figure with the
       per-testbench table as the split. The crossing rows' 90 clocks runs cost about half of the gap row's. With
       eight simulations at a time the clean-clone run of eb553fa counted 150.7 CPU minutes (1715 s), and with four at
       a time (`JOBS` in the Makefile) that of 345857f counted 133.0 (2746 s), so contention on this host adds about
       an eighth. The pump fault now reruns the pump testbench instead of the model testbench, and the clocks testbench
       ends 0.3 periods past its window with the same figures. The clean-clone CI run of 3a697e1 counted 245.8 and 1.7
       CPU minutes on a host that was slow that evening (the ess_pump configuration's three pump runs took 282 s
       against 136 s in the project's CI run of 6e03c23, which counted 149.9 and 1.1), still over the 120-minute
       budget. A 10 ns step in the pump, efficiency and model testbenches, a 4 ns step in the oscillator
       testbench, the KLU solver in four more testbenches and detector mismatch samples that end after the ramps
       (Design failures, section CPU cuts for the 120-minute budget) brought the clean-clone CI run of 1af4ab8 to
       72.5 and 1.0 CPU minutes in 1334 s.
     - the kernel's count printed by CI; doc/cpu.rst
   * - RV-13
     - pump_forward_bias read 273 mV at its worst corner against its own 300 mV (9 %).
     - minor
     - No change of its own. With the crossing oscillator the forward body bias at the delivery point reads 185.1 mV
       at its worst corner, ss (CI run of 3a697e1), against 270.9 mV at ff before (CI run of a8c451e), 38 % under its
       limit. These runs do not separate the share of the crossing from that of the slower clock. With the pump
       testbench's 10 ns step and KLU solver it reads 203.6 mV at ss (CI run of 1af4ab8), 32 % under its limit.
     - pump_forward_bias at every corner; the before and after table below
   * - RV-14
     - Dark start, 0 C, VIN 0.8 V: the slow detector bias held the Schmitts off until a 2.34 V hold (tt), 2.76 V
       (ss).
     - serious
     - Bias start in the detector and hand-off block; wider lower-Schmitt input.
     - darkstart_handoff, darkstart_handoff_lower

The table gives the worst figure of every binding row, and of the own rows that the crossing oscillator touches, before
(CI run of a8c451e) and after (CI run of 1af4ab8, 3 corners and 30 mismatch samples at each). Every row stays met at
every corner, and every binding row keeps at least 20 % margin at its worst corner but ratings, which reads 89.24 %
before and after (listed in signoff/pending, as before). The figures that moved:

- pump_delivery at ss fell from 4.224 to 3.872 uA with the 17 % slower ring, spent for the efficiency row (DR-21); it
  keeps 55 % margin, above the plan's 3.5 uA target.
- startup at ss rose from 113.6 to 124.9 us with the smaller pump current at ss; 69 % margin.
- osc_current fell from 1.135 to 1.076 uA and osc_startup rose from 0.888 to 1.008 us with the new oscillator.
- stretch_efficiency rose from 43.19 to 52.46 %, and pump_forward_bias fell from 270.9 to 203.6 mV (RV-13).
- The after column also holds the CPU cuts of Design failures, section CPU cuts for the 120-minute budget. The
  10 ns step and the KLU solver in the pump testbench moved pump_forward_bias at ss from 185.1 to 203.6 mV and
  the efficiency from 52.88 to 52.46 %, and the 10 ns staircase moved model_coldstart from 0.255 to 0.002 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Row
     - Before
     - After
   * - function_tt, function
     - 1
     - 1
   * - quiescent, nA
     - 188.9
     - 190.9
   * - ratings, %
     - 89.24
     - 89.24
   * - pump_delivery, uA
     - 4.224
     - 3.872
   * - osc_current, uA
     - 1.135
     - 1.076
   * - osc_startup, us
     - 0.888
     - 1.008
   * - det_threshold, V
     - 1.560
     - 1.560
   * - det_threshold_mismatch, V
     - 1.530
     - 1.530
   * - det_hysteresis, mV
     - 68.32
     - 68.32
   * - det_hysteresis_mismatch, mV
     - 62.21
     - 62.21
   * - det_current, nA
     - 172.3
     - 172.3
   * - startup, us
     - 113.6
     - 124.9
   * - model_agreement, %
     - 0.682
     - 0.5410
   * - det_tap_recovery (own), mV
     - 50.00
     - 50.00
   * - det_threshold_recovered (own), V
     - 1.558
     - 1.558
   * - pump_forward_bias (own), mV
     - 270.9
     - 203.6
   * - quiescent_late (own), nA
     - 179.9
     - 181.5
   * - disconnect_startup_cost (own), %
     - 4.240
     - 4.365
   * - model_coldstart (own), %
     - 0.5837
     - 0.001677
   * - stretch_efficiency, %
     - 43.19
     - 52.46
   * - osc_gap_mismatch (own), ns
     - 7.940
     - replaced by the rows below
   * - osc_both_high_mismatch (own), ns
     - -
     - 5.370
   * - osc_both_low_mismatch (own), ns
     - -
     - 10.53
   * - osc_no_crowbar_mismatch (own), ns
     - -
     - 0
   * - dark_test_ratings_on (own), %
     - -
     - 60.63
