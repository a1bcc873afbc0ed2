# esscoldstart

esscoldstart is a cold-start charge pump IP in SKY130 for a battery-less 2.4 GHz sensor radio. From a 0.6 to 0.8 V
indoor solar cell it charges a 200 pF on-chip hold capacitor to the hand-off level (1.6 V typical, or about 1.39 V with
the LOWTH strap tied to VHOLD), raises EN for the main boost converter and cuts VIN from its own oscillator and pump.
The pump is a 4-stage dual-branch cross-coupled charge pump with backward body biasing: each NMOS (nfet_01v8_lvt, in its
own deep n-well on its stage output) has its body on the previous stage's output and each PMOS (pfet_01v8_lvt, L 0.35
um) its body on the next stage's input, so thresholds fall while a device conducts and rise while it blocks. The pump
reaches the hold through an output disconnect that opens at hand-off, so the stopped pump never carries the hold.

```
 cell ──200 Ω── VIN ──┬── VIN switch ──► VSW ──► ess_osc ──PHI1,PHI2──► ess_pump ──VPUMP──► disconnect ──► VHOLD ──┬── 200 pF
                      │                                                                                             │
                      └── level shift ◄── latch, EN delay ◄── DET, BOR ◄── ess_det (C divider, tap chain, Schmitts) ◄┘
                                                   TEST ──► clear          EN ──► converter
```

## Blocks

One subcircuit a file in `spice/`, sized from gm/ID tables that `make gmid` generates in ngspice.

| block | ports | supply | content |
|---|---|---|---|
| ess_osc | VDD VDRV PHI1 PHI2 VSS | VSW | 7-stage current-starved ring on a weak-inversion beta-multiplier bias with start-up, and break-before-make output stages on VDRV with separate PMOS and NMOS gate drives, interlocked on their real gates, so that PHI1 and PHI2 cross at mid swing |
| ess_pump | VIN PHI1 PHI2 OUT1 OUT2 OUT3 VOUT VSS | VSW | 4 cross-coupled stages x 2 branches, 8 x (30 x 30 um) MIM per flying cap, the last stage (ess_pump_last) with 12 um PMOS, which drained the hold in the non-overlap gap of an earlier oscillator when wider; drawn in `layout/`. OUT1 to OUT3 bring out the stage outputs for the well junctions, which ess_pump_wells holds one level up |
| ess_det | VH LOWTH DET BOR VSS | VHOLD | MIM divider of 31 units with taps at 0.6 (BOR), 0.48 (lower hand-off) and 0.4 (hand-off) of VH, a DC path of five LVT PMOS and a second chain of five for the middle tap, three NMOS-input Schmitts (g5v0d10v5) on a native-reference bias with a start-up; LOWTH foots the selected hand-off Schmitt |
| ess_handoff | VH VIN VSW VPUMP DET BOR TEST EN VSS | VHOLD, VIN | latch cleared by BOR or TEST (its receiver on a native-reference bias with a start-up), level shift, VIN switch with well bias, VSW clamp once EN is up, EN delay and driver, pump output disconnect (g5v0d10v5, W/L 30) with comparator-gated gate and switched n-well |
| esscoldstart | VIN VHOLD TEST LOWTH EN VSS | | top level: the four blocks, the pump's well junctions, the 200 pF hold capacitor, VSW decoupling, wire loads |

## Model

`model/hold_model.py` integrates the hold-node charge, C(V) dV/dt = I_pump(V) - I_det(V) - I_load(V), up to the
detector's threshold and adds the EN delay. After EN the pump is stopped and the hold alone carries the detector and the
load. The model testbench (`benches/model_bench.py`, bench `model`) takes every curve from transistor runs at the same
corner: a staircase of hold levels that leaves 1.5 V out for the pump's net current and the capacitance it charges, slow
detector ramps for the trips and the hold-rail current, and a fast ramp for the EN delay. It compares the model with a
settled transistor run at a 1.5 V hold (model_agreement) and, at tt alone, with the whole circuit on transistors started
dark with an empty hold (own row model_coldstart). It predicts the start-up time, the droop against load after
hand-off, the ripple and the time the hold alone bridges until BOR clears the latch. The same bench runs the
detector a second time with LOWTH tied to VHOLD and prints the lower mode's start-up (own row startup_lower).

`model/boost_handoff.py` follows the hold after EN while a discontinuous-mode inductor boost takes over:
C_hold dV/dt = I_boost - I_ctrl - Q_g f_sw - I_det(V) - I_load, stepped one switching cycle at a time through the
cell's 200 ohm, the converter's input capacitor and the rectifier's drop, with an error past the discontinuous-mode
limit. From each corner's block runs the model testbench prints the largest controller current that the hold carries
in each threshold mode, for a stated converter (22 uH, 100 ns on-time, 100 kHz, 0.5 V rectifier), which the datasheet
gives as a take-over map. The boost testbench (`benches/boost_bench.py`) holds the model at tt to the whole circuit on
transistors with a converter stand-in at its ports (own row boost_model_agreement). doc/datasheet.md gives the
equations and the figures.

## Ports

| port | direction | description |
|---|---|---|
| VIN | supply | solar cell, 0.6 to 0.8 V, 0 to 70 C |
| VHOLD | output | hold rail. After EN rises, the converter must take over VHOLD and keep it above 1.25 V (the highest BOR level). With a 1 uA load and no converter the hold capacitor alone bridges 68 us at the worst corner, ff (model testbench; the restart testbench reads 72 us), and the model's equation gives 14 us with ff's capacitance and currents at the worst pairing of a 1.35 V threshold with a 1.25 V BOR level. Below the BOR level the latch clears, EN falls and the pump restarts. VHOLD may be kept at up to 4.0 V after hand-off |
| TEST | input | 1.8 V logic: high at 1.2 V or more, low at 0.4 V or less, for VHOLD from 0 to 4 V. High holds hand-off off. An internal pull-down keeps it low when undriven. While TEST is high the output disconnect stays on, so a cell that goes dark leaves the hold on the pump's last stage, which stays within its ratings up to a 4.0 V hold (dark_test_ratings_on and dark_test_ratings) |
| LOWTH | strap | tied to VHOLD: the lower hand-off threshold (1.20 to 1.50 V over corners and mismatch). Tied to VSS or left open: the standard threshold, held by an internal native pull-down. Static: it must not change during a cold start |
| EN | output | hand-off flag on the VHOLD rail, drives 1 pF |
| VSS | ground | |

## Results

`make datasheet` writes the table below and the characteristics of doc/datasheet.md from the sign-off run in
build/signoff, and names the run. In the source column, extracted means the drawn pump's extracted netlist. Every
whole-circuit testbench uses that pump and has the other blocks as schematics with estimated wire loads, which `signoff`
itself reports as "on the schematic".

<!-- results: generated by tools/datasheet.py from a sign-off run -->
Generated by tools/datasheet.py from the sign-off run of commit e116782 on signoff/esscoldstart.toml (`signoff run` in build/signoff/esscoldstart, 2026-12-24 14:37 UTC, verdict PASS) and signoff/ess_pump.toml (`signoff run` in build/signoff/ess_pump, 2026-12-24 14:39 UTC, verdict PASS). doc/datasheet.md has the least, typical and greatest value of each row.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_tt | >= 1 | 1 | tt | schematic, ess_pump extracted | met |
| function | >= 1 | 1 | tt | schematic, ess_pump extracted | met |
| quiescent | <= 300 nA | 191.2 nA | ff, 70 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| ratings | <= 100 % | 89.25 % | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| pump_delivery | >= 2.5 uA | 4.193 uA | ss | extracted | met |
| osc_current | <= 1.5 uA | 1.076 uA | tt | schematic, ess_pump extracted | met |
| osc_startup | <= 50 us | 1.008 us | tt | schematic, ess_pump extracted | met |
| det_threshold | 1.35 to 1.95 V | 1.560 V | ff | schematic | met |
| det_threshold_mismatch | 1.35 to 1.95 V | 1.529 V | ff, sample 18 | schematic, mismatch | met |
| det_hysteresis | 40 to 200 mV | 70.10 mV | ff | schematic | met |
| det_hysteresis_mismatch | 40 to 200 mV | 59.48 mV | tt, sample 21 | schematic, mismatch | met |
| det_current | <= 400 nA | 174.7 nA | ff | schematic | met |
| startup | <= 400 us | 120.5 us | ss | model | met |
| model_agreement | <= 10 % | 2.697 % | ss | model | met |
| stretch_vin_045 | >= 1 | 0 | tt, VIN 0.45 V | schematic, ess_pump extracted | missed (stretch) |
| stretch_efficiency | >= 50 % | 52.94 % | tt, 2 uA load | schematic, ess_pump extracted | met (stretch) |
| det_rearm (own) | >= 1 | 1 | tt | schematic | met |
| det_forced_clear (own) | >= 1 | 1 | tt | schematic | met |
| det_tap_recovery (own) | <= 60 mV | 50.07 mV | ss | schematic | met |
| det_threshold_recovered (own) | 1.35 to 1.95 V | 1.558 V | ff | schematic | met |
| pump_forward_bias (own) | <= 300 mV | 205.2 mV | ss | extracted | met |
| pump_body_charge (own) | <= 5 % | 0.0006898 % | ff | extracted | met |
| quiescent_late (own) | <= 300 nA | 181.8 nA | ff, 70 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| brownout_restart (own) | >= 1 | 1 | tt | schematic, ess_pump extracted | met |
| osc_both_high_mismatch (own) | <= 6 ns | 5.370 ns | ss, sample 9 | schematic, ess_pump extracted, mismatch | met |
| osc_both_low_mismatch (own) | <= 12 ns | 10.53 ns | ss, sample 4 | schematic, ess_pump extracted, mismatch | met |
| osc_no_crowbar (own) | <= 0 ns | 0 ns | tt | schematic, ess_pump extracted | met |
| osc_no_crowbar_mismatch (own) | <= 0 ns | 0 ns | tt, sample 1 | schematic, ess_pump extracted, mismatch | met |
| stopped_ratings (own) | <= 100 % | 89.29 % | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| retest_ratings (own) | <= 100 % | 89.29 % | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| retest_disconnect_off (own) | <= 0.3 V | 0.008086 V | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| dark_test_ratings (own) | <= 100 % | 79.99 % | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| dark_test_ratings_on (own) | <= 100 % | 60.61 % | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| stopped_hold_current (own) | <= 50 nA | 10.89 nA | ff, 70 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| disconnect_drop (own) | <= 10 mV | 5.590 mV | tt | extracted | met |
| disconnect_startup_cost (own) | <= 25 % | 4.359 % | ss | schematic, ess_pump extracted | met |
| model_coldstart (own) | <= 10 % | 0.08135 % | tt | model | met |
| det_lower_threshold (own) | 1.2 to 1.5 V | 1.333 V | ff | schematic | met |
| det_lower_threshold_mismatch (own) | 1.2 to 1.5 V | 1.312 V | ff, sample 8 | schematic, mismatch | met |
| det_lower_hysteresis (own) | 40 to 200 mV | 60.63 mV | ff | schematic | met |
| det_lower_hysteresis_mismatch (own) | 40 to 200 mV | 52.42 mV | ff, sample 21 | schematic, mismatch | met |
| det_lower_bor_gap (own) | >= 100 mV | 138.1 mV | ss | schematic | met |
| det_lower_bor_gap_mismatch (own) | >= 100 mV | 116.7 mV | ss, sample 24 | schematic, mismatch | met |
| det_lower_current (own) | <= 400 nA | 201.3 nA | ff | schematic | met |
| det_lower_rearm (own) | >= 1 | 1 | tt | schematic | met |
| det_bor_level_mismatch (own) | 0.95 to 1.25 V | 1.132 V | ss, sample 25 | schematic, mismatch | met |
| function_lower (own) | >= 1 | 1 | tt | schematic, ess_pump extracted | met |
| startup_lower (own) | <= 400 us | 101.9 us | ss | model | met |
| boost_model_agreement (own) | <= 10 % | 3.799 % | tt | schematic, ess_pump extracted | met |
| darkstart_handoff (own) | 1.35 to 1.95 V | 1.722 V | ss, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| darkstart_handoff_lower (own) | 1.2 to 1.5 V | 1.451 V | tt, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| pump_delivery, ess_pump | >= 2.5 uA | 4.193 uA | ss | extracted | met |
<!-- end of results -->

The run above is CI's: `bash .ci/run` in a clean clone of commit e116782 with an empty HOME, 1529 s on 8 cores, with
every planted fault caught. Every figure in this section is from it. At tt the whole circuit hands off 22.5 us after the
light comes on, from 100 mV below a measured threshold of 1.618 V, and with LOWTH tied to VHOLD 20.8 us after it, from
below a lower threshold of 1.372 V (coldstart testbenches, whose slow dark ramp reads the thresholds a little above the
detector testbenches). Started dark with an empty hold and every node at 0 V, the whole circuit hands off at a hold of
1.58 to 1.72 V at tt, ss and ff over the crossings of VIN 0.6 and 0.8 V with 0 and 70 C, and of 1.36 to 1.45 V with
LOWTH tied to VHOLD (darkstart testbench). At VIN 0.8 V the pump lifts the hold at up to 55 V/ms, and the detector
trips up to about 0.1 V later on such a ramp than on the detector testbench's 2 V/ms. The whole circuit on transistors
raises EN 55.6 us after VIN appears at tt, and the model gives 55.7 (tt), 120.5 (ss) and 45.0 us (ff), and 48.0, 101.9
and 39.4 us in the lower mode (model testbench). With 1 uA of load and no converter, EN stays high for 109 us at tt,
144 us at ss and 72 us at ff before the BOR level (1.02 to 1.07 V) clears the latch, and rises again 13 us (ff) to
85 us (ss) later (restart testbench). The model, which starts the hold's fall at the threshold rather than at the level
reached when EN rises, gives 102, 125 and 68 us. The boost testbench at tt, with the converter stand-in and 2 uA of
controller current, lets the hold fall by 155 mV to 1.483 V (standard) and by 180 mV to 1.215 V (lower), and the
model's lowest hold is within 3.8 % and 2.4 % of those falls. Note that the quiescent window of the specification
still reads a negative VIN current at tt (-20.4 nA) and at ss, 70 C (-21.8 nA): the switch's well is settling after EN
and returns charge to the cell. The own row quiescent_late reads the leakage that stays.

By the kernel's count (the user and system time of the whole `.ci/run`, which it prints at the end) this run took
83.7 and 1.1 CPU minutes, within the 120-minute budget. The count follows the host's speed and load: the project's CI
counted 149.9 and 1.1 minutes for commit 6e03c23, before the cuts of doc/failures.rst (sections CPU cuts looked at
after the crossing oscillator, and CPU cuts for the 120-minute budget), and a clean clone of 1af4ab8, before the dark
start testbench, counted 72.5 and 1.0 on this machine.
doc/cpu.rst splits the run by testbench. The crossings of the specification's ranges
are in doc/crossings.rst (`make crossings` on b3caeee, with the crossing oscillator and the lower-threshold option), and
every figure still unmet is listed in `signoff/pending`, which the tests print.

The notes in doc/ and `signoff/pending` name each earlier run by the commit it was made on. Several of those were
working commits whose changes were later committed together, the latest of them in fe83edb, so git does not find them
in this history. Their figures stand as recorded.

The efficiency row is met: at 2 uA the cell delivers 10.06 uW with the hold at 2.661 V, 52.94 % (efficiency testbench),
and doc/power.rst shows where the cell's current goes. The 0.45 V row is still missed. The lowest cell voltage of a
cold start with a 1 uA load is 0.483 V at tt, 0.545 V at ss and 0.452 V at ff with LOWTH open, and 0.483, 0.538 and
0.444 V with LOWTH tied to VHOLD (`make vin-min` on 142c4ba, doc/datasheet.md), so VIN 0.45 V at tt gives no hand-off.
doc/failures.rst records the attempts at both rows.

### Drawn pump

From the same run. The drawn pump is 584 x 184 um (107,648 um2), with 7.68 pF of extracted wiring capacitance, most of it
the MIM bottom plates on the phase lines. The schematic figures are from `signoff sim signoff/esscoldstart.toml pump
--corner tt,ss,ff --schematic` on commit e116782.

| corner | pump_delivery, schematic | pump_delivery, extracted |
|---|---|---|
| tt | 7.49 uA | 7.64 uA |
| ss | 4.08 uA | 4.19 uA |
| ff | 6.49 uA | 6.64 uA |

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, then it reruns the row
named in the configuration, which must fail.

| patch | slip | row that must fail |
|---|---|---|
| det_divider_swapped | the detector's divider segments on either side of the hand-off tap swapped (3 units above it, 15 below) | det_threshold |
| pump_branch_same_phase | the second pump stage's B flying capacitors on PHI2 with its A branch, in the schematic and the layout script alike, so LVS still matches | pump_delivery: the pump testbench at tt reads -0.004 uA against 7.64 uA without it (`signoff sim signoff/esscoldstart.toml pump --corner tt` on a patched copy) |
| pump_unit_cap_crossed | one unit capacitor of the drawn pump tied to the other branch's strap | lvs of ess_pump |
| osc_pmos_from_clock | the gate driver of PHI1's PMOS takes the ring's clock instead of its pre-driver, bypassing the non-overlap logic | osc_no_crowbar: the clocks testbench reads 56 ns of crowbar over two periods at ss, 39 ns at tt and 27 ns at ff, against none without it |
| det_lowth_inverted | the strap select inverted, so LOWTH tied to VHOLD foots the standard Schmitt | det_lower_threshold: the lower-threshold testbench reads the standard threshold, near 1.6 V, at every corner |

## Layout

The pump core is drawn by `layout/ess_pump.py` (gdstk): four stages in a row, each with a 4 x 4 array of 30 x 30 um MIM
units whose A and B branches are interleaved in an ABBA / BAAB pattern, each NMOS (8 fingers of 10 um) in its own deep
n-well with its ring, the PMOS of a stage in one n-well (8 fingers of 6 um, of 1.5 um in the last stage), and a VSS
substrate ring. The phase lines run in the gaps between the columns and the top-plate straps in the gaps between the
rows, so neither crosses a plate of the other branch. `make layout` writes
`build/gds/ess_pump.gds` (never committed) and `make layout-png` draws `doc/ess_pump_layout.png`. The configuration
`signoff/ess_pump.toml` holds the drawn pump to zero DRC errors in the kit's KLayout deck and in Magic's full rules and to
an LVS match in netgen, and simulates the extracted netlist (capacitance only). Every testbench of the whole circuit uses
the extracted pump as well, with its well junctions one level up. The hold capacitor is not drawn.

![ess_pump layout](doc/ess_pump_layout.png)

## Use

The project needs the sign-off command `signoff` (on the machine, not part of this repository), ngspice 45, Magic, netgen,
KLayout, the SKY130 kit under `$PDK_ROOT` and Python 3 with numpy, scipy, matplotlib, gdstk and pytest, which the Makefile
installs in `build/venv`. Only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure stands in
`signoff/pending`.

    make run     # the whole circuit at typical: threshold, enable time and quiet current
    make test    # unit tests, then the whole sign-off run of both configurations, then the pending list

`make datasheet` fills the tables of doc/datasheet.md and of this page from the sign-off run in build/signoff and
draws the datasheet's plots (`make plots` draws only the plots). `make coldstart-plot` runs the model testbench alone at
tt into build/plots/model and draws the cold-start plot from that run. `make cpu-table` writes doc/cpu.rst, the CPU
time of each testbench in the sign-off run in build/signoff. CI runs none of them.

`make crossings` runs the shortest testbench of each block at the crossings of the specification's ranges that the
sign-off corners leave out; its results are in doc/crossings.rst. `make power` splits the cell's current at the
efficiency point (doc/power.rst), `make vin-min` finds the lowest cell voltage of a cold start at tt, ss and ff by
bisection, with LOWTH open and tied to VHOLD (doc/datasheet.md), and `make npn` sweeps the kit's vertical NPN for the forward-bias estimate in
doc/crossings.rst. Their configurations are in `sweeps/`. CI runs none of them.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | the blocks and the top level |
| layout/ | the pump core's gdstk script and its picture |
| model/ | the hold-node model, the boost hand-off model and the measurements that read their curves from the runs |
| benches/ | ngspice testbenches, the pump testbench's probe script, the model and boost testbenches and the solar cell model |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings |
| sweeps/ | the configurations of the power, cold-start voltage and NPN runs |
| tools/ | gm/ID tables (`gmid.py`), terminal-pair stress measurement (`stress.py`), split of the output stages' current by line state (`power_split.py`), datasheet tables (`datasheet.py`) and plots (`plots.py`) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, design failures, crossings, power at the efficiency point, CPU time of CI, layout picture and plots |
