Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the specification and the plan alone, worked
concrete cases at the worst corner by hand from the kit's model cards, and reported only faults they could show. Nothing
was simulated in the review. The first table holds the first review and the second the cases of a later reading of the
same plan. The third holds the review of the first cut, whose cases come from its simulations, and the fourth the reading
of the stopped-pump change that followed. RV-7 to RV-10 come from a review of the complete design, with their runs. The
last table gives every binding row before and after the changes made for the stretch rows. Each fix is in the design or
its benches, and no limit of the specification was eased.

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
       the chain's, so the threshold does not depend on the ramp rate.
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
