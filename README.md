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
| ess_pump | VIN PHI1 PHI2 OUT1 OUT2 OUT3 VOUT VSS | VSW | 4 cross-coupled stages x 2 branches, 8 x (30 x 30 um) MIM per flying cap; drawn in `layout/`. OUT1 to OUT3 bring out the stage outputs for the well junctions, which ess_pump_wells holds one level up |
| ess_det | VH DET BOR VSS | VHOLD | MIM divider with two taps and a DC path of five LVT PMOS at the same ratio, NMOS-input Schmitts (g5v0d10v5) |
| ess_handoff | VH VIN VSW VPUMP DET BOR TEST EN VSS | VHOLD, VIN | latch cleared by BOR or TEST, level shift, VIN switch with well bias, VSW clamp once EN is up, EN delay and driver, pump output disconnect (g5v0d10v5, W/L 30) with comparator-gated gate and switched n-well |
| esscoldstart | VIN VHOLD TEST EN VSS | | top level: the four blocks, the pump's well junctions, the 200 pF hold capacitor, VSW decoupling, wire loads |

## Ports

| port | direction | description |
|---|---|---|
| VIN | supply | solar cell, 0.6 to 0.8 V, 0 to 70 C |
| VHOLD | output | hold rail. After EN rises, the converter must take over VHOLD and keep it above 1.25 V (the highest BOR level). With a 1 uA load and no converter the hold capacitor alone bridges 110 us at tt and 143 us at ss (restart testbench), and a hand estimate gives as little as about 14 us at the worst pairing of a 1.35 V threshold with a 1.25 V BOR level. Below the BOR level the latch clears, EN falls and the pump restarts. VHOLD may be kept at up to 4.0 V after hand-off |
| TEST | input | 1.8 V logic: high at 1.2 V or more, low at 0.4 V or less, for VHOLD from 0 to 4 V. High holds hand-off off. An internal pull-down keeps it low when undriven. While TEST is high the output disconnect stays on, so a cell that goes dark leaves the hold on the pump's last stage: with TEST high, keep VHOLD at or below 1.95 V wherever the light can fail |
| EN | output | hand-off flag on the VHOLD rail, drives 1 pF |
| VSS | ground | |

## Results

Every figure below is from the CI job of commit ae3ba91 (`bash .ci/run` in a clean clone, 2026-12-22, 1249 s on 8
cores), which runs `signoff run` on signoff/esscoldstart.toml (SIGNOFF OPEN: only the model rows are open) and on
signoff/ess_pump.toml (SIGNOFF PASS). In the source column, extracted means the drawn pump's extracted netlist; in every
whole-circuit testbench that pump is extracted and the other blocks are schematics with estimated wire loads, which
`signoff` reports as "on the schematic". The model is not built yet.

| row | limit | corners | worst value | source |
|---|---|---|---|---|
| function_tt | handoff = 1 | tt | 1 | schematic, extracted pump |
| function | handoff = 1 | tt, ss, ff | 1 at each | schematic, extracted pump |
| quiescent | <= 300 nA | 70 C, VIN 0.6 and 0.8 V, every corner | 188.6 nA at ff, VIN 0.8 V (values from -22.5 to 188.6 nA) | schematic, extracted pump |
| ratings | <= 100 % | ff, 0 C, VIN 0.8 V, both starts settled | 89.24 % (XPsw drain to well) | schematic, extracted pump |
| pump_delivery | >= 2.5 uA | every corner | 4.55 uA at ss (8.34 at tt, 7.80 at ff) | extracted, both configurations |
| osc_current | <= 1.5 uA | tt | 1.10 uA | schematic |
| osc_startup | <= 50 us | every corner | 1.54 us at ss | schematic, extracted pump as load |
| det_threshold | 1.35 to 1.95 V | every corner | 1.562 to 1.629 V | schematic |
| det_threshold_mismatch | 1.35 to 1.95 V | 30 samples at each corner | 1.517 to 1.663 V | schematic |
| det_hysteresis | 40 to 200 mV | every corner | 69 to 102 mV | schematic |
| det_hysteresis_mismatch | 40 to 200 mV | 30 samples at each corner | 61 to 121 mV | schematic |
| det_current | <= 400 nA | every corner | 173 nA at ff | schematic |
| startup | <= 400 us | every corner | not built | model |
| model_agreement | <= 10 % | every corner | not built | model |
| stretch_vin_045 | handoff = 1 | tt, VIN 0.45 V | 0 (the clocks stop) | schematic, extracted pump |
| stretch_efficiency | >= 50 % | tt, 2 uA | 36.8 % | schematic, extracted pump |
| det_rearm (own) | 1 | every corner | 1 | schematic |
| det_forced_clear (own) | 1 | every corner | 1 | schematic |
| det_tap_recovery (own) | <= 60 mV | every corner | 4.35 mV at ss | schematic |
| det_threshold_recovered (own) | 1.35 to 1.95 V | every corner | 1.560 to 1.639 V | schematic |
| pump_forward_bias (own) | <= 300 mV | every corner | 269 mV at ff | extracted |
| pump_body_charge (own) | <= 5 % | every corner | 0.001 % at ff | extracted |
| quiescent_late (own) | <= 300 nA | 70 C, VIN 0.6 and 0.8 V, every corner | 179.7 nA at ff, VIN 0.8 V | schematic, extracted pump |
| brownout_restart (own) | 1 | every corner | 1 | schematic, extracted pump |
| osc_gap_mismatch (own) | >= 0 ns | 30 samples at each corner | 5.99 ns at ff | schematic, extracted pump as load |
| stopped_ratings (own) | <= 100 % | ff, 0 C, VIN 0.8 V | 89.25 % | schematic, extracted pump |
| retest_ratings (own) | <= 100 % | ff, 0 C, VIN 0.8 V | 89.25 % | schematic, extracted pump |
| retest_disconnect_off (own) | <= 0.3 V | ff, 0 C, VIN 0.8 V | 0.014 V | schematic, extracted pump |
| stopped_hold_current (own) | <= 50 nA | ff, 70 C, VIN 0.8 V | 10.9 nA | schematic, extracted pump |
| disconnect_drop (own) | <= 10 mV | every corner | 5.91 mV at tt (3.33 mV at ss) | schematic, extracted pump |
| disconnect_startup_cost (own) | <= 25 % | ss | 4.27 % | schematic, extracted pump |

At tt the whole circuit hands off 21.4 us after the light comes on, from 100 mV below a measured threshold of 1.626 V
(same run). With 1 uA of load and no converter, EN stays high for 110 us at tt and 143 us at ss before the BOR level
(1.05 to 1.07 V) clears the latch, and rises again 15 us (tt) to 76 us (ss) later (restart testbench, same run). Note that
the quiescent window of the specification still reads a negative VIN current at tt and ss (-22.5 nA at ss): the switch's
well is settling after EN and returns charge to the cell. The own row quiescent_late reads the leakage that stays. The
crossings of the specification's ranges are in doc/crossings.rst, and every unmet row and every part not yet built is
listed in `signoff/pending`, which the tests print.

### Drawn pump

From the same run. The drawn pump is 572 x 184 um (105,437 um2), with 8.55 pF of extracted wiring capacitance, most of it
the MIM bottom plates on the phase lines. The schematic figures are from `signoff sim signoff/esscoldstart.toml pump
--corner tt,ss,ff --schematic` on the same commit.

| corner | pump_delivery, schematic | pump_delivery, extracted |
|---|---|---|
| tt | 8.56 uA | 8.34 uA |
| ss | 4.74 uA | 4.55 uA |
| ff | 7.91 uA | 7.80 uA |

## Layout

The pump core is drawn by `layout/ess_pump.py` (gdstk): four stages in a row, each with a 4 x 4 array of 30 x 30 um MIM
units whose A and B branches are interleaved in an ABBA / BAAB pattern, each NMOS (8 fingers of 10 um) in its own deep
n-well with its ring, the PMOS of a stage in one n-well, and a VSS substrate ring. `make layout` writes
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

`make crossings` runs the shortest testbench of each block at the crossings of the specification's ranges that the
sign-off corners leave out; its results are in doc/crossings.rst. CI does not run it.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | the blocks and the top level |
| layout/ | the pump core's gdstk script and its picture |
| benches/ | ngspice testbenches, the pump testbench's probe script and the solar cell model |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings |
| tools/ | gm/ID tables (`gmid.py`), terminal-pair stress measurement (`stress.py`) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, design failures, crossings, layout picture |
