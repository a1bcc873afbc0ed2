# esscoldstart

esscoldstart is a cold-start charge pump IP in SKY130 for a battery-less 2.4 GHz sensor radio. From a 0.6 to 0.8 V indoor
solar cell it charges a 200 pF on-chip hold capacitor to the hand-off level (1.65 V nominal), raises EN for the main boost
converter and cuts VIN from its own oscillator and pump. The pump is a 4-stage dual-branch cross-coupled charge pump with
backward body biasing: each NMOS (nfet_01v8_lvt, in its own deep n-well on its stage output) has its body on the previous
stage's output and each PMOS (pfet_01v8_lvt, L 0.35 um) its body on the next stage's input, so thresholds fall while a device
conducts and rise while it blocks.

```
 cell ──200 Ω── VIN ──┬── VIN switch (ess_handoff) ──► VSW ──► ess_osc ──PHI1,PHI2──► ess_pump ──► VHOLD ──┬── 200 pF
                      │                                                                                      │
                      └── level shift ◄── latch, EN delay ◄── DET, BOR ◄── ess_det (C divider, Schmitts) ◄───┘
                                                   TEST ──► clear          EN ──► converter
```

## Blocks

One subcircuit a file in `spice/`, sized from gm/ID tables that `make gmid` generates in ngspice.

| block | ports | supply | content |
|---|---|---|---|
| ess_osc | VDD VDRV PHI1 PHI2 VSS | VSW | 7-stage current-starved ring on a weak-inversion beta-multiplier bias with start-up, non-overlap gates, tapered buffers (output stages on VDRV) |
| ess_pump | VIN PHI1 PHI2 VOUT VSS | VSW | 4 cross-coupled stages x 2 branches, 8 x (30 x 30 um) MIM per flying cap |
| ess_det | VH DET BOR VSS | VHOLD | MIM divider with two taps and a DC path at the same ratio, NMOS-input Schmitts (g5v0d10v5) |
| ess_handoff | VH VIN VSW DET BOR TEST EN VSS | VHOLD, VIN | latch cleared by BOR or TEST, level shift, VIN switch with well bias, EN delay and driver |
| esscoldstart | VIN VHOLD TEST EN VSS | | top level: the four blocks, the 200 pF hold capacitor, VSW decoupling, wire loads |

## Ports

| port | direction | description |
|---|---|---|
| VIN | supply | solar cell, 0.6 to 0.8 V, 0 to 70 C |
| VHOLD | output | hold rail. After EN rises, the converter must take over VHOLD and keep it above 1.25 V (the highest BOR level). The hold capacitor alone bridges about 90 us at tt with a 1 uA load and as little as about 14 us at the worst pairing of a 1.35 V threshold with a 1.25 V BOR level (hand estimate). Below the BOR level the latch clears, EN falls and the pump restarts |
| TEST | input | 1.8 V logic: high at 1.2 V or more, low at 0.4 V or less, for VHOLD from 0 to 4 V. High holds hand-off off. An internal pull-down keeps it low when undriven |
| EN | output | hand-off flag on the VHOLD rail, drives 1 pF |
| VSS | ground | |

## Results

From the sign-off run `signoff run signoff/esscoldstart.toml` of 2026-12-22 on the first cut (spec check 210 s on 8 cores),
except where a row names another run. Every figure is from the schematic with estimated wire loads; nothing is extracted
yet, and the model is not built.

| row | limit | corners | worst value | source |
|---|---|---|---|---|
| function_tt | handoff = 1 | tt | 1 | schematic |
| function | handoff = 1 | tt, ss, ff | 1 (ss: 0 in the sign-off run, 1 after the testbench fix below, `signoff sim ... coldstart --corner ss`) | schematic |
| quiescent | <= 300 nA | 70 C, VIN 0.6 and 0.8 V, every corner | 148 nA at ff, VIN 0.8 V (values from -27 to 148 nA) | schematic |
| ratings | <= 100 % | ff, 0 C, VIN 0.8 V | no value (run stops), 166 % at tt, 0 C | schematic |
| pump_delivery | >= 2.5 uA | every corner | 4.68 uA at ss (8.38 uA at tt) | schematic |
| osc_current | <= 1.5 uA | tt | 1.10 uA | schematic |
| osc_startup | <= 50 us | every corner | 1.55 us at ss | schematic |
| det_threshold | 1.35 to 1.95 V | every corner | 1.614 to 1.685 V | schematic |
| det_threshold_mismatch | 1.35 to 1.95 V | 30 samples at each corner | 1.588 to 1.714 V | schematic |
| det_hysteresis | 40 to 200 mV | every corner | 75 to 126 mV | schematic |
| det_hysteresis_mismatch | 40 to 200 mV | 30 samples at each corner | 64 to 152 mV | schematic |
| det_current | <= 400 nA | every corner | 137 nA at ff | schematic |
| startup | <= 400 us | every corner | not built | model |
| model_agreement | <= 10 % | every corner | not built | model |
| stretch_vin_045 | handoff = 1 | tt, VIN 0.45 V | 0 (the clocks stop) | schematic |
| stretch_efficiency | >= 50 % | tt, 2 uA | 36.2 % | schematic |
| det_rearm (own) | 1 | every corner | 1 | schematic |
| det_forced_clear (own) | 1 | every corner | 1 | schematic |
| det_tap_recovery (own) | <= 60 mV | every corner | 296 mV at ss | schematic |
| pump_forward_bias (own) | <= 300 mV | every corner | 267 mV at tt | schematic |
| pump_body_charge (own) | <= 5 % | every corner | 0.003 % at ff | schematic |

At tt the whole circuit hands off 19 us after the light comes on from 100 mV below a measured threshold of 1.68 V
(`make run`). Note that at ss the quiescent window reads a negative current (-27 and -7 nA): the switch's well is still
settling after EN and returns charge to the cell, so that window does not see leakage alone yet (doc/failures.rst).
Every unmet row and every part not yet built is listed in `signoff/pending`, which the tests print.

## Use

The project needs the sign-off command `signoff` (on the machine, not part of this repository), ngspice 45, the SKY130 kit
under `$PDK_ROOT` and Python 3 with numpy, scipy, matplotlib and pytest, which the Makefile installs in `build/venv`. Only a
last line SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure stands in `signoff/pending`.

    make run     # the whole circuit at typical: threshold, enable time and quiet current
    make test    # unit tests, then the whole sign-off run, then the pending list

## Layout of the repository

| folder | content |
|---|---|
| spice/ | the blocks and the top level |
| benches/ | ngspice testbenches and the solar cell model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tools/ | gm/ID tables (`gmid.py`), terminal-pair stress measurement (`stress.py`) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review and design failures |
