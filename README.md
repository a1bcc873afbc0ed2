# esscoldstart

esscoldstart is a cold-start charge pump IP in SKY130 for a battery-less 2.4 GHz sensor radio. From a 0.6 to 0.8 V indoor
solar cell it charges a 200 pF on-chip hold capacitor to the hand-off level (1.6 V typical), raises EN for the main boost
converter and cuts VIN from its own oscillator and pump. The pump is a 4-stage dual-branch cross-coupled charge pump with
backward body biasing: each NMOS (nfet_01v8_lvt, in its own deep n-well on its stage output) has its body on the previous
stage's output and each PMOS (pfet_01v8_lvt, L 0.35 um) its body on the next stage's input, so thresholds fall while a device
conducts and rise while it blocks. The pump reaches the hold through an output disconnect that opens at hand-off, so the
stopped pump never carries the hold.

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
| ess_osc | VDD VDRV PHI1 PHI2 VSS | VSW | 7-stage current-starved ring on a weak-inversion beta-multiplier bias with start-up, non-overlap gates, tapered buffers (output stages on VDRV) |
| ess_pump | VIN PHI1 PHI2 OUT1 OUT2 OUT3 VOUT VSS | VSW | 4 cross-coupled stages x 2 branches, 8 x (30 x 30 um) MIM per flying cap, the last stage (ess_pump_last) with 12 um PMOS so that the non-overlap gap drains little of the hold; drawn in `layout/`. OUT1 to OUT3 bring out the stage outputs for the well junctions, which ess_pump_wells holds one level up |
| ess_det | VH DET BOR VSS | VHOLD | MIM divider with two taps and a DC path of five LVT PMOS at the same ratio, NMOS-input Schmitts (g5v0d10v5) |
| ess_handoff | VH VIN VSW VPUMP DET BOR TEST EN VSS | VHOLD, VIN | latch cleared by BOR or TEST, level shift, VIN switch with well bias, VSW clamp once EN is up, EN delay and driver, pump output disconnect (g5v0d10v5, W/L 30) with comparator-gated gate and switched n-well |
| esscoldstart | VIN VHOLD TEST EN VSS | | top level: the four blocks, the pump's well junctions, the 200 pF hold capacitor, VSW decoupling, wire loads |

## Model

`model/hold_model.py` integrates the hold-node charge, C(V) dV/dt = I_pump(V) - I_det(V) - I_load(V), up to the
detector's threshold and adds the EN delay. After EN the pump is stopped and the hold alone carries the detector and the
load. The model testbench (`benches/model_bench.py`, bench `model`) takes every curve from transistor runs at the same
corner: a staircase of hold levels that leaves 1.5 V out for the pump's net current and the capacitance it charges, slow
detector ramps for the trips and the hold-rail current, and a fast ramp for the EN delay. It compares the model with a
settled transistor run at a 1.5 V hold (model_agreement) and, at tt alone, with the whole circuit on transistors started
dark with an empty hold (own row model_coldstart). It predicts the start-up time, the droop against load after
hand-off, the ripple and the time the hold alone bridges until BOR clears the latch. doc/datasheet.md gives the
equations and the figures.

## Ports

| port | direction | description |
|---|---|---|
| VIN | supply | solar cell, 0.6 to 0.8 V, 0 to 70 C |
| VHOLD | output | hold rail. After EN rises, the converter must take over VHOLD and keep it above 1.25 V (the highest BOR level). With a 1 uA load and no converter the hold capacitor alone bridges 69 us at the worst corner, ff (model testbench; the restart testbench reads 73 us), and the model's equation gives 14 us with ff's capacitance and currents at the worst pairing of a 1.35 V threshold with a 1.25 V BOR level. Below the BOR level the latch clears, EN falls and the pump restarts. VHOLD may be kept at up to 4.0 V after hand-off |
| TEST | input | 1.8 V logic: high at 1.2 V or more, low at 0.4 V or less, for VHOLD from 0 to 4 V. High holds hand-off off. An internal pull-down keeps it low when undriven. While TEST is high the output disconnect stays on, so a cell that goes dark leaves the hold on the pump's last stage: with TEST high, keep VHOLD at or below 1.95 V wherever the light can fail |
| EN | output | hand-off flag on the VHOLD rail, drives 1 pF |
| VSS | ground | |

## Results

`make datasheet` writes the table below and the characteristics of doc/datasheet.md from the sign-off run in
build/signoff, and names the run. In the source column, extracted means the drawn pump's extracted netlist. Every
whole-circuit testbench uses that pump and has the other blocks as schematics with estimated wire loads, which `signoff`
itself reports as "on the schematic".

<!-- results: generated by tools/datasheet.py from a sign-off run -->
Generated by tools/datasheet.py from the sign-off run of commit e64393d on signoff/esscoldstart.toml (`signoff run` in build/signoff/esscoldstart, 2026-12-23 03:22 UTC, verdict PASS) and signoff/ess_pump.toml (`signoff run` in build/signoff/ess_pump, 2026-12-23 03:22 UTC, verdict PASS). doc/datasheet.md has the least, typical and greatest value of each row.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_tt | >= 1 | 1 | tt | schematic, ess_pump extracted | met |
| function | >= 1 | 1 | tt | schematic, ess_pump extracted | met |
| quiescent | <= 300 nA | 188.1 nA | ff, 70 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| ratings | <= 100 % | 89.24 % | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| pump_delivery | >= 2.5 uA | 4.599 uA | ss | extracted | met |
| osc_current | <= 1.5 uA | 1.135 uA | tt | schematic, ess_pump extracted | met |
| osc_startup | <= 50 us | 0.8878 us | ss | schematic, ess_pump extracted | met |
| det_threshold | 1.35 to 1.95 V | 1.562 V | ff | schematic | met |
| det_threshold_mismatch | 1.35 to 1.95 V | 1.520 V | ff, sample 6 | schematic, mismatch | met |
| det_hysteresis | 40 to 200 mV | 68.05 mV | ff | schematic | met |
| det_hysteresis_mismatch | 40 to 200 mV | 61.11 mV | ff, sample 11 | schematic, mismatch | met |
| det_current | <= 400 nA | 172.6 nA | ff | schematic | met |
| startup | <= 400 us | 109.7 us | ss | model | met |
| model_agreement | <= 10 % | 1.700 % | ss | model | met |
| stretch_vin_045 | >= 1 | 0 | tt, VIN 0.45 V | schematic, ess_pump extracted | missed (stretch) |
| stretch_efficiency | >= 50 % | 43.25 % | tt, 2 uA load | schematic, ess_pump extracted | missed (stretch) |
| det_rearm (own) | >= 1 | 1 | tt | schematic | met |
| det_forced_clear (own) | >= 1 | 1 | tt | schematic | met |
| det_tap_recovery (own) | <= 60 mV | 4.347 mV | ss | schematic | met |
| det_threshold_recovered (own) | 1.35 to 1.95 V | 1.560 V | ff | schematic | met |
| pump_forward_bias (own) | <= 300 mV | 273.1 mV | ff | extracted | met |
| pump_body_charge (own) | <= 5 % | 0.001057 % | ff | extracted | met |
| quiescent_late (own) | <= 300 nA | 178.7 nA | ff, 70 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| brownout_restart (own) | >= 1 | 1 | tt | schematic, ess_pump extracted | met |
| osc_gap_mismatch (own) | >= 0 ns | 7.540 ns | ff, sample 28 | schematic, ess_pump extracted, mismatch | met |
| stopped_ratings (own) | <= 100 % | 89.27 % | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| retest_ratings (own) | <= 100 % | 89.27 % | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| retest_disconnect_off (own) | <= 0.3 V | 0.01283 V | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| dark_test_ratings (own) | <= 100 % | 79.99 % | ff, 0 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| stopped_hold_current (own) | <= 50 nA | 10.89 nA | ff, 70 C, VIN 0.8 V | schematic, ess_pump extracted | met |
| disconnect_drop (own) | <= 10 mV | 6.383 mV | ff | extracted | met |
| disconnect_startup_cost (own) | <= 25 % | 4.624 % | ss | schematic, ess_pump extracted | met |
| model_coldstart (own) | <= 10 % | 0.2065 % | tt | model | met |
| pump_delivery, ess_pump | >= 2.5 uA | 4.599 uA | ss | extracted | met |
<!-- end of results -->

The run above is CI's: `bash .ci/run` in a clean clone of commit e64393d with an empty HOME, 1235 s on 8 cores, with
every planted fault caught. Every figure in this section is from it. At tt the whole circuit hands off 21.2 us after the
light comes on, from 100 mV below a measured threshold of 1.626 V. Started dark with an empty hold, the whole circuit on
transistors raises EN 50.1 us after VIN appears at tt, and the model gives 50.2 (tt), 109.7 (ss) and 39.2 us (ff) (model
testbench). With 1 uA of load and no converter, EN stays high for 111 us at tt, 142 us at ss and 73 us at ff before the
BOR level (1.05 to 1.07 V) clears the latch, and rises again 12 us (ff) to 79 us (ss) later (restart testbench). The
model, which starts the hold's fall at the threshold rather than at the level reached when EN rises, gives 100, 125 and
69 us. Note that the quiescent window of the specification still reads a negative VIN current at tt (-20.8 nA) and at
ss, 70 C (-23.0 nA): the switch's well is settling after EN and returns charge to the cell. The own row quiescent_late
reads the leakage that stays. doc/cpu.rst gives each testbench's CPU time in this run, 106.3 CPU minutes in all (the
unit tests before it take under a minute). A later clean-clone run of 702ef8e, whose changes leave every figure the
same, was green in 1578 s and counted 136.2 CPU minutes, with every testbench 25 to 45 % slower. The count is wall time
per run folder, so it follows the load on the host, and the 120-minute budget is not held with margin (listed in
`signoff/pending`). The crossings of the specification's ranges are in doc/crossings.rst, and every figure still unmet
is listed in `signoff/pending`, which the tests print.

Both stretch rows are still missed. The efficiency at 2 uA reads 43.25 % (36.84 % before the last pump stage was
narrowed and the pump redrawn), and doc/power.rst shows where the cell's current goes. The lowest cell voltage of a cold
start with a 1 uA load is 0.483 V at tt, 0.545 V at ss and 0.452 V at ff (`make vin-min`, doc/datasheet.md), so VIN
0.45 V at tt gives no hand-off. doc/failures.rst records the attempts at both rows.

### Drawn pump

From the same run. The drawn pump is 584 x 184 um (107,648 um2), with 7.68 pF of extracted wiring capacitance, most of it
the MIM bottom plates on the phase lines. The schematic figures are from `signoff sim signoff/esscoldstart.toml pump
--corner tt,ss,ff --schematic` on commit e64393d.

| corner | pump_delivery, schematic | pump_delivery, extracted |
|---|---|---|
| tt | 8.54 uA | 8.59 uA |
| ss | 4.54 uA | 4.60 uA |
| ff | 8.11 uA | 8.20 uA |

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, then it reruns the row
named in the configuration, which must fail.

| patch | slip | row that must fail |
|---|---|---|
| det_divider_swapped | the detector's divider capacitors swapped | det_threshold |
| pump_branch_same_phase | the second pump stage's B flying capacitors on PHI2 with its A branch, in the schematic and the layout script alike, so LVS still matches | startup: at ss the model's hold stalls at 1.571 V, short of the 1.629 V threshold (`signoff sim signoff/esscoldstart.toml model --corner ss` on a patched copy) |
| pump_unit_cap_crossed | one unit capacitor of the drawn pump tied to the other branch's strap | lvs of ess_pump |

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
bisection (doc/datasheet.md), and `make npn` sweeps the kit's vertical NPN for the forward-bias estimate in
doc/crossings.rst. Their configurations are in `sweeps/`. CI runs none of them.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | the blocks and the top level |
| layout/ | the pump core's gdstk script and its picture |
| model/ | the hold-node model and the measurements that read its curves from the runs |
| benches/ | ngspice testbenches, the pump testbench's probe script, the model testbench and the solar cell model |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings |
| sweeps/ | the configurations of the power, cold-start voltage and NPN runs |
| tools/ | gm/ID tables (`gmid.py`), terminal-pair stress measurement (`stress.py`), datasheet tables (`datasheet.py`) and plots (`plots.py`) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review, design failures, crossings, power at the efficiency point, CPU time of CI, layout picture and plots |
