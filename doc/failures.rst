Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that went in. Figures name the run
that showed them.

Kit p-well to deep n-well diode fails forward-biased
----------------------------------------------------

Every start from dark forward-biases the pump's p-well to deep n-well junctions for a moment. With the kit's pw2dn card,
ngspice 45 either put nodes above the supply or stalled for minutes, and its sidewall charge ended runs with "timestep too
small" at 0.27 V forward. The card's series resistance scales with area down to picohms, and its sidewall capacitance model
breaks at the forward-bias limit (fcs x php). The pump now uses a local card, ess_pw2dn, with the kit's bottom-wall
parameters, no series resistance and the sidewall counted as area. The substrate to deep n-well junctions stay reverse-biased
and keep the kit's ps2dn card.

Body-junction charge read 222 % of the pumped charge
----------------------------------------------------

The first pump bench summed the p-well diodes' currents, which swing by microamperes every cycle as the well capacitance is
charged and discharged. Only the MOS drain and source junction currents are now counted, and the p-well junctions are shown
to stay reverse-biased by the forward-bias figure.

Short NMOS gave less current than a longer one
----------------------------------------------

At ss, 0 C and the same width, nfet_01v8_lvt at L 0.15 um gave 1.68 uA of pump delivery against 2.86 uA at L 0.35 um. The
gm/ID tables show the reverse short-channel effect: the short device has the higher threshold. The pump NMOS use L 0.35 um.

Loop variables in bench control blocks
--------------------------------------

In a control loop, ngspice read `xstage$k.a` as the variable `k.a` and found nothing. Writing `xstage{$k}.a` fixes it.

Oscillator slow to start at ss, 0 C
-----------------------------------

The first start-up circuit fed PBIAS into NBIAS through a weak NMOS behind an L 8 um pull-up. At ss, 0 C the bias stayed
near zero current and the ring was still stuck 20 us after VIN settled. START now pulls PBIAS straight to VSS through a
1/0.35 um NMOS, and the bias starts from about VIN 0.47 V.

Oscillator start-up left on at ff, VIN 0.7 V and above
------------------------------------------------------

An L 1 um pull-up on START beat the NBIAS-gated sink, so START sat at 0.32 to 0.39 V and the bias current grew from 0.26
to 0.91 uA at VIN 0.8 V. The pull-up is now L 4 um and the sink 8 um wide, and START stays below 30 mV up to 0.8 V at
every corner in a DC sweep of the bias.

Ring frequency falls faster than its bias at ss
-----------------------------------------------

With a fixed starving current the ring still slowed to 0.71 to 0.8 of its typical frequency at ss, because near the rail
the inverter devices, not the starving devices, limit each transition. With the PTAT bias on a poly resistor, f at ss,
0 C was 0.57 of f at tt. Stronger inverters (NMOS 2/0.35, PMOS 2/0.4) bring it to 0.60, and f is set at tt so that ss,
0 C still runs at 0.85 MHz. The plan's 0.75 ratio is not met, which costs about 40 % more oscillator current at tt.

Clock duty skew
---------------

The ratioed LVT inverters tripped high, so the ring's clock ran at 55 % duty and PHI1 and PHI2 were high for 35 % and 25 %
of the period. The first clock inverter is now skewed toward its NMOS, which brings the clock to 48 to 52 %.

Driver sized by R x 4C on a grounded load
-----------------------------------------

Into 58 pF of grounded MIM the output devices sit in moderate inversion and are limited by their current for most of the
swing, so edges at ss, 0 C ran 300 to 600 ns and the non-overlap interlock starved PHI1. The driver was sized from the
large-signal edge instead. With the real pump as the load a falling phase is almost unloaded, and the output stage was cut
back to 180/120 um.

Wide non-overlap gap at ss
--------------------------

A 0.42/2 um sense PMOS in the non-overlap interlock tripped late and gave a 194 ns gap at ss, 0 C. A 0.42/0.8 um device
gives 65 ns at ss, 14 ns at tt and 7 ns at ff.

Oscillator bench with the hold held at 0 V
------------------------------------------

With the pump output held at 0 V until 100 us, the typical run stopped with "Timestep too small" at about 95 us. The hold
now ramps up with VIN.

Quiescent window disturbed by the switch well
---------------------------------------------

In the coldstart testbench at tt the VIN current averaged over the 20 us after EN read -34 nA: current flowed back into
the cell. After hand-off the VIN switch's n-well is raised from VIN to about 0.9 V by a source follower from the hold, and
its slow subthreshold tail couples through the switch's gate capacitance into G and from there through the gate driver into
VIN. The EN delay is shorter than that tail, so the window does not see leakage alone. The specification's figure is
still printed and judged as it is, and an own row (quiescent_late) reads the VIN current over the last 10 us of 200 us
after EN, with a converter stand-in keeping the hold up, which is the leakage that stays.

Converter stand-in shorted the hold at 70 C
-------------------------------------------

The coldstart testbench's converter stand-in is a diode with an emission coefficient of 0.05, so that it clamps with
almost no drop. ngspice scales its saturation current with temperature by the exponent xti / n, and at 70 C the reverse
current shorted the hold, so DET never rose. The card now has xti = 0 and a nearly zero band gap, which holds its
saturation current constant.

Pump counted as running at ss, 0 C after hand-off
-------------------------------------------------

The first hand-off test asked for VSW below half of VIN 20 us after EN. At ss, 0 C the stopped oscillator draws almost
nothing below 0.35 V, so VSW sat at 0.32 V and the test read no hand-off although the hold was falling. The testbench now
asks that the pump's open-circuit level (5 VSW) is below the hold and that the hold is no longer rising.

Stopped pump overstresses its last stage
----------------------------------------

In the stress testbench at tt, 0 C, VIN 0.8 V, hand-off from a 4.0 V hold read 166 % of the rating: once VSW and the
clocks stop, the lower stages discharge and stage 4's NMOS sees 3.24 V from gate to source. The pump now reaches the hold
only through a g5v0d10v5 output disconnect in ess_handoff, which opens when the latch sets. The same run reads 85 % and the
ratings corner (ff, 0 C, VIN 0.8 V) 89 %, settled, from both starts.

Ratings run stopped on the TEST receiver
----------------------------------------

At ff, 0 C, VIN 0.8 V the stress run from an empty hold stopped with "Timestep too small", and ngspice named the TEST
receiver (xhandoff.xt) only because the step collapsed there. A capacitor on that node moved the failure to an oscillator
node at the same instant. The cause was the kit's ps2dn junction card, whose capacitance jumps from +73 fF to -25.8 pF
above about 0.27 V of forward bias: the first full clock edges dragged the pump's third stage output to -0.29 V, which
forward-biases its deep n-well to the substrate. With the disconnect every stage output stays at or above 0 V and the run
completes. No solver option was changed. The card is still the kit's, so a run that forward-biases that junction again
will stop rather than give a wrong figure.

Latch node kicked below VSS
---------------------------

With DET gating the PMOS next to VH, QB1 floated while Q was low, and a DET edge from a 4 V hold coupled it to -2.7 V
(121 % of a rating). DET now gates the PMOS next to QB.

Disconnect closed onto a pump below the hold
--------------------------------------------

A gate control that only compared VPUMP with VH less one threshold closed the disconnect during a hold pre-charge near
0.8 V (stage 4 at 3.19 V, 164 %), and connected a pump that reaches 3.6 V to a hold kept at 4.0 V (stage 3 at 1.90 V). A
common-gate comparator of unit PMOS now lets the gate fall only once VPUMP is within about 10 mV of VH, and about 100 mV
once connected, so delivery ripple does not toggle it. A first comparator with one device four units wide fell into
another model bin, tripped at -2 to +25 mV instead of -45 mV and toggled the disconnect at ss, which cut delivery from
4.73 to 3.98 uA.

Disconnect gate lifted during a cold start
------------------------------------------

At ss, 0 C the rising VPUMP coupled the disconnect's gate up to about 0.5 V against a 36 pA native pull-down before the
hold domain had a supply. A leg from VPUMP that follows it once it is a threshold above VH now pulls the gate down, and
enable came 4.8 us earlier.

Comparator output coupled high during a pre-charge
--------------------------------------------------

At tt, 0 C the well junctions of the comparator units carried a hold pre-charge ramp into its output, and the disconnect
closed onto a pump 1.3 V below the hold. The output now sits on a small MIM and is cleared while the latch is set.

Stopped pump kept the clocks running
------------------------------------

Behind the open disconnect the stopped pump returned its charge into VSW, so at ss the clocks kept running after hand-off
and the coldstart testbench read handoff = 0 (VSW at 0.37 V). VSW is now clamped to VSS once EN is up, which costs about
20 nA of quiescent current at ff, 70 C.

Stopped pump settles slowly
---------------------------

At ff, 0 C the stopped pump takes about 5 ms to settle, by leakage. The stress and stopped-pump testbenches run until no
pump node moves by more than 1 mV in 10 us and fail if it has not settled. Because ngspice keeps one step limit for a
whole analysis, a source connected to nothing puts breakpoints on the fast part of the run.

Measure failed at t = 0
-----------------------

`meas ... when en_rel=0` fails where the vector starts exactly at 0, so the new testbenches cross at 0.01.

Schmitt outputs glitched high at a low hold
-------------------------------------------

At a 0.6 to 0.8 V hold the 5 V PMOS pull-ups are weaker than the input NMOS, so DET and BOR both glitched high and could
have set the latch. A bias-good detector now turns the Schmitt inputs off and holds both outputs low until the mirror carries
its current.

Threshold moved after the tap chain was widened
-----------------------------------------------

The tap chain's well junction capacitance landed on the taps and moved the threshold from 1.65 to 1.71 V. A smaller chain
device (W 20 um) and a compact well estimate brought it back.

VIN switch turned off at power-up
---------------------------------

The first level shift, an inverter driven from N with a half latch, drove the switch gate to VIN while N started at 0 V.
N is now driven high only by a follower gated by Q, with a native pull-down and nothing on the VIN side that holds it high.
This also removed a forced-clear failure at ss, where a 5 V PMOS from VIN was too slow with 0.6 V of gate drive.

VIN switch leaked 354 nA
------------------------

With W 300 um and L 0.5 um the switch leaked 354 nA at ff, 70 C, VIN 0.8 V, because the well bias after hand-off is only
about VH - 0.5 V. The switch is now W 600 um and L 0.8 um.

Well bias gated by the wrong latch node
---------------------------------------

The well bias was gated by QB, which is also low whenever DET is high, so the well rose to 2.1 V with TEST high. It is now
gated by the inverse of Q, with a wider and lower clamp.

Tap DC path too weak at ss, 0 C
-------------------------------

At 0.3 V a segment, the chain of five diode-connected 5 V PMOS carries about 0.3 pA at ss, 0 C, below ngspice's gmin of
1e-12 S a junction, so a tap started 0.4 V off was still 296 mV off after 500 ms. The chain is now five diode-connected
pfet_01v8_lvt of W 1 um and L 8 um, each in its own n-well on its source. Each sees at most 0.8 V at a 4 V hold and passes
about 20 pA at 0.3 V at ss, 0 C, so the error left is 4.35 mV there (detector testbench, ss).

Threshold moved with the ramp rate once the chain conducted
------------------------------------------------------------

With the stronger chain the taps follow the chain's ratio of exactly 0.4 and 0.6 at tt and ff, while a fast ramp at ss
still sees the capacitors, whose ratio the taps' load to VSS (bottom plates, chain wells, Schmitt gates) pulls down to
0.3875. A ramp from 0 V and a ramp after 500 ms at 1.5 V then tripped 38 mV apart at ss. Two small MIMs from VH to the taps
(66 and 41 fF) bring the capacitive ratio to 0.3999 and 0.5999, and the threshold after recovery now lies within 2 mV of
the ramp's at tt and ff and within 10 mV at ss.

Hysteresis at ff read high
--------------------------

With the first-cut chain the taps settled toward the chain's ratio between the rising and the falling ramp, which added to
the hysteresis at ff (126 mV). The Schmitt's own hysteresis there is about 69 mV, which the detector testbench now reads.

Threshold after recovery read the same at every corner
------------------------------------------------------

The 500 ms recovery run took steps of 10 to 40 us across the final ramp, and the measure interpolated EN over one step. A
pulse source that drives nothing now puts a breakpoint every microsecond from the start of the ramp. A zero pulse width
did not work, because ngspice replaces it with its default.

Inner pump nodes missing on the extracted netlist
-------------------------------------------------

The extracted pump names its inner nets xstage1_a where the schematic has xstage1.a, so the first run of the pump testbench
on the drawn pump stopped with "no such vector". The testbench saves both names and uses the one that exists.

Body-junction charge not reachable on the extracted pump
--------------------------------------------------------

The body-charge figure sums the drain and source junction currents of every pump MOS, which are device probes. Extraction
gives each finger its own instance, numbered in extraction order (X0 to X191), and a plain deck cannot list them, so the
figure had no value on the drawn pump. The pump testbench now runs through a short script that reads the netlist under
test, probes every pump MOS in it, and refuses to print a figure unless the probed widths add up to the drawn 640 um of
NMOS and 384 um of PMOS.

Phase and branch coupling in the first drawn pump
-------------------------------------------------

With 3 um met2 phase lines under the capacitor arrays, PHI1 to PHI2 coupling was 816 fF, and 3 um met5 top-plate straps
coupled the two branches by 201 fF. The phase lines are now 1 um wide (447 fF) and the straps 1.6 um, the met5 minimum
(154 fF), which raised delivery at ss from 4.47 to 4.54 uA on the extracted pump. The second drawing runs 0.5 um phase
lines in the gaps between the columns and the straps in the gaps between the rows, so that neither crosses a plate of
the other branch: 107 fF between the phases and 47 fF between the branches of a stage. The capm.11 spacing to the plates
widened the column gap from 2 to 3 um and the cell from 572 to 584 um.

Model start-up 11 % short of the whole circuit at tt
----------------------------------------------------

The first cut of the hold-node model charged the hold capacitance alone with the staircase's settled pump current and
took the threshold from the slow detector ramp. It gave 45.3 us at tt against 51.0 us for the whole circuit on
transistors (`signoff sim signoff/esscoldstart.toml model --corner tt` on ff12e82 before the fix). Both halves of the
trajectory were compared. Up to 1.0 V, where the output disconnect holds VPUMP at its conduction floor, the two agreed
within 0.6 us. Above it the pump's internal nodes follow the hold, and their stored charge adds about 50 pF to the
200 pF that the pump charges. EN also rises about 2 us after the trip at the slope of a cold start. The model now takes
the capacitance at each level from the charge that each staircase step takes beyond the settled currents, and the EN
delay from a fast ramp in the detector run. It then read 51.0 us against 51.0 us at tt, 109.8 against 113.4 us at ss and
39.9 against 39.7 us at ff (the same command at tt, ss and ff after the fix).

Last pump stage drained the hold in the non-overlap gap
-------------------------------------------------------

At the efficiency point the cell drew 21.0 uA on the schematic pump where an ideal pump needs 10.5 uA (power testbench,
`make power` with the pump of 2603909). The output stages' crossing current was only 0.12 uA. The switches' channel
currents showed the loss: in the non-overlap gap both flying nodes of a stage are low and both of its PMOS conduct. In the
first three stages their drains are the next stage's input, which the next stage's NMOS isolate in the gap, so the flow
stops. In the last stage the drain is the hold, and the two 48 um PMOS passed 7.2 uA backward, which the phases then
pumped up again. A gap is needed, because an overlap would discharge the first stage into VIN in the same way. The last
stage is now its own cell, ess_pump_last, with 12 um PMOS. The power testbench on the schematic then read 17.7 uA and a
2.677 V hold, against 21.0 uA and 2.656 V.

We swept the width with the pump testbench at ss on the schematic: 48, 16, 12, 8 and 4 um gave 4.74, 4.62, 4.55, 4.41
and 4.15 uA of delivery and 226, 208, 236, 291 and 370 mV of forward body bias. Below 12 um the last stage's drain
junction is driven forward by the part of the charge that the narrow PMOS can't pass in time, so 12 um keeps the own row
pump_forward_bias clear of its 300 mV. The narrower stage also starts better from a low cell: at VIN 0.45 V into a 1.62 V
hold it delivers 0.35 uA against 0.15 uA (pump testbench, tt, schematic).

Efficiency at 2 uA short of 50 %
--------------------------------

The stretch row asks for 50 % at tt with 2 uA of load. With the hold near 2.65 V that allows at most 17.9 uA from the
cell. Each attempt is read with the power testbench (table in Power at the efficiency point) and the efficiency
testbench (`signoff sim signoff/esscoldstart.toml efficiency --corner tt`).

- Narrower PMOS in the last pump stage (kept), as in the section above: 21.0 to 17.7 uA on the schematic.
- Pump redrawn with less phase-to-phase and branch-to-branch capacitance (kept): the drawn wiring's share of the cell
  current fell from 2.98 to 2.61 uA. With the oscillator's new wire estimates, which raise f from 1.415 to 1.436 MHz,
  the efficiency testbench reads 43.25 % (12.28 uW in, hold 2.650 V), against 36.84 % on 2603909.
- Ring 1.2 times slower, with bias legs of 336 um in place of 280 um (not kept): f fell from 1.415 to 1.200 MHz, and
  the schematic drew 16.49 uA with a 2.650 V hold against 17.71 uA and 2.677 V. With the drawn wiring that is about 46 %.
  The pump's delivery at ss fell from 4.55 to 4.15 uA on the schematic, and a stretch row may not take a binding row's
  margin.

What is left scales with f. On the schematic the output stages carry 6.5 uA beyond the ideal drive, which holds the last
stage's remaining backward charge and the charge on the switches' gates and junctions and on the lines, and the drawn
wiring adds 2.6 uA, mostly MIM bottom plates. Charge sharing between PHI1 and PHI2 early in the gap would return about
half of the capacitive part, about 3 uA by our estimate. A reading of that plan showed that a share switch in the gap
moves pumped charge backward through every stage, so it was not built (design review, DR-20). Two changes then went in:

- Break-before-make output stages whose lines cross at mid swing (kept). The backward charge in the switches fell from
  7.37 to 1.51 uA on the schematic, and the extracted efficiency point from 20.73 to 19.07 uA (47.9 % in the power
  testbench, 1.44 MHz clock).
- A ring 17 % slower, with the starving heads and feet at 0.94 of the reference in place of 1.1 (kept): 1.19 MHz at
  tt and 0.72 MHz at ss. The extracted efficiency point reads 16.93 uA with the hold at 2.667 V (53.6 %), and the
  efficiency testbench 52.88 % on 142c4ba. pump_delivery at ss falls from 4.24 to 3.88 uA, 55 % above its limit, which
  a stretch row may now spend down to 20 %.

The row is met at 52.88 %.

No cold start from 0.45 V at tt
-------------------------------

The stretch row asks the whole circuit to hand off from VIN 0.45 V at tt, 27 C. The pump must then give about 2 uA
into a 1.62 V hold (1 uA of load, the detector and margin). Each attempt is read with the pump testbench at tt, VIN
0.45 V and a 1.62 V hold on the schematic (`signoff sim signoff/esscoldstart.toml pump --corner tt --schematic --at
vdd=0.45 --at vhold=1.62`), and the last with the coldstart testbench.

- Narrower PMOS in the last stage (kept): 0.15 to 0.35 uA.
- Stages 1 to 3 with NMOS of 150 um and PMOS of 90 um, 4.9 % of the flying capacitance in gate load (not kept): 0.19 uA
  at 0.45 V, though 3.52 against 3.38 uA at 0.5 V.
- Output stages and their buffers twice as wide (not kept): -0.06 uA at 0.45 V and 3.97 uA at 0.5 V.
- Ring at a third of its frequency, bias legs of 840 um (not kept): the coldstart testbench at tt, VIN 0.45 V still gives
  no hand-off at 27 C, and at 70 C it hands off at 96 us against 108 us.

At 0.45 V the pump's output resistance is about 1.8 Mohm, against 0.25 Mohm for 4 / (f C), so the switches, not f C,
limit it. Each switch works at |VGS| = VIN in weak inversion. We take the loss from wider switches and stronger phases to
be backward charge during the edges and the gap, which grows with them, but we did not separate it in these runs. Gate
drive above VIN (a bootstrapped or
auxiliary-phase switch) would change the pump's architecture. The row stays unmet, and the datasheet gives the lowest
start voltage that `make vin-min` finds.

Third tap's chain pulled the outer taps off their ratio
-------------------------------------------------------

TAPL is held by a second chain of five PMOS from TAPB to TAPD, in parallel with the first chain's middle device. With
devices of W/L 8 (4/0.5 um) that chain carried enough current to shorten the middle segment's drop, and an operating
point at a 1.6 V hold put TAPB at 0.5954 and TAPD at 0.4042 of VH (tt). At W/L 0.5 the outer taps sit at 0.5997 and
0.3999, and at 0.5989 and 0.4010 at ff, 70 C. The chain is then weak: at ss, 0 C it carries less than the simulator's
junction gmin (1e-12 S on every junction), and the same operating point puts TAPL at 0.32 of VH, against 0.4799 with
gmin at 1e-16. A cold start never sees this, since the divider sets every tap on a ramp, but the recovery run of the
detector testbench does: TAPL is left 50 mV below its ratio after 500 ms at ss (own row det_tap_recovery, 60 mV), where
the outer taps read 11 and 9 mV.

Tap parasitics made the hysteresis depend on the ramp
-----------------------------------------------------

With the new divider, the larger Schmitt inputs on TAPB and TAPL and the first trims, a 2 V/ms ramp at tt read TAPD at
0.3955 of VH going up and 0.4053 coming down, so the chain was pulling each tap toward a ratio that the capacitors did
not share. That lag added about 50 mV to the standard hysteresis (129 mV at tt, against 78 mV before the change) and
moved the threshold by 26 mV. The three trim capacitors were then set by a search on that ramp with the whole detector
(a deck of our own outside the project, at tt), to 6.5, 7.4 and 7.1 um squares. Checked on the same ramp at ss and ff,
every tap is within 0.7 % of its ratio both ways, and the detector testbench reads 1.598 V and 70.6 mV at tt.

Lower hysteresis spread by the chain's mismatch at ff
-----------------------------------------------------

With the chain of 1/2 um devices and four hysteresis legs to three, 30 mismatch samples of the lower-threshold testbench
at ff gave 30.6 to 62.4 mV of hysteresis, 4 samples under 40 mV. In the worst sample the Schmitt's own hysteresis at
TAPL was 21 mV, normal, but the tap ratio was 1.1 % lower coming down than going up: the chain's settled ratio differs
from the divider's by its mismatch, and at ff the chain is fast enough to pull the tap during the ramp. Devices of 2/4 um
(8 um2, the first chain's gate area) cut the spread to 41.8 to 57.8 mV, and five legs to three give 69.4 to 85.1 mV at
ff, with the gap to BOR at least 146.9 mV at ss (`signoff sim signoff/esscoldstart.toml detector_lower --corner ss
--samples 30` and the same at ff).

Idle Schmitt's edge set the latch in the solver
-----------------------------------------------

The first select gate chose between the two hand-off Schmitts' outputs with NAND gates, so the idle Schmitt still
switched. At ff with LOWTH open, EN rose at 1.349 V, the lower threshold, while DET stayed low (`signoff sim
signoff/esscoldstart.toml detector --corner ff`). The lower Schmitt's output switched inside one 1 us step, and the
solver landed on the set state of the latch. The same deck under ngspice's default start-up file, or with a 0.7 us step,
read 1.563 V. A Schmitt output holds a few femtocoulombs, under the default charge tolerance, so the step control never
saw the edge. Two changes went in: the detector testbenches set chgtol to 1e-16, and the strap now foots only the
selected Schmitt, so the idle one never switches, and DET is the OR of both outputs. After that, 2 of 30 samples of the
detector testbench at ss still set the latch in the 500 ms recovery run, this time at the BOR release inside a 100 us
step; with a 1 us step the same sample stays clear. The recovery run now has step marks every 20 us in its first 3 ms,
which costs about 1 s a run, and all 30 samples at ss pass.

A netlist .if voids the kit's parameters
----------------------------------------

The first lower-mode decks chose the strap's tie with `.if (lowth > 0.5)`. Any `.if` in a deck that includes the kit's
models, even `.if (0 > 0.5)`, made ngspice stop with "Undefined parameter [crdlm2] ... Cannot compute substitute", so
the model testbench and `make vin-min` exited 1 at every corner. A standard-mode deck now has no tie at all, and the
lower mode's decks get one netlist line, `Vtie` from the hold to LOWTH: in their own deck for the detector and coldstart
testbenches, and added by the deck builder for the model, boost and cold-start-voltage runs.

Converter stand-in's clock moved at EN
--------------------------------------

The first boost testbench paused at EN and altered the stand-in clock's PULSE source. An altered source gets no
breakpoints, so the 20 ns steps cut the 100 ns on-time short by varying amounts, and the valleys of successive cycles
rose by 71, 63, 32 and 130 mV. The clock now runs from t = 0 and a DC gate source, switched during the off phase,
enables it. The pause itself first waited for EN above half the hold, which is already true at t = 0, and now waits
for EN 0.2 V above half the hold.

Boost model started from the threshold
--------------------------------------

Started at the detector's threshold, the model's lowest hold read 87 mV (standard) and 62 mV (lower) below the
transistor run at tt, because in the whole circuit the pump charges the hold past the threshold until the latch sets.
The agreement row now starts the model from the run's own hold at EN. The take-over map keeps the threshold start,
which is the conservative one.

Halting the pump testbench on time changed its steps
----------------------------------------------------

The shorter pump testbench first halted with `stop when time > 90u` and resumed, which changed the time steps after
the halt: iout_ua went from 8.5921 to 8.5872 uA and fwd_mv from 262.33 to 258.41 mV at tt. A halt on a PHI1 edge gives
the uninterrupted run's figures exactly, so the testbench halts there, and a halt on time ends only the run's last
stretch, which nothing measured follows.

Shorter transients that moved figures
-------------------------------------

Two cuts were tried and not taken. A 100 ns step in the coldstart testbench's threshold run moved the threshold by
0.12 mV, and through the hand-off run's pre-charge it moved iin_off_na from -11.80 to -12.38 nA at tt, 70 C. Lighting
the clocks testbench's cell at 1 ns and opening its window at 7 us moved f_mhz by 0.15 % in one ss sample, and a
window at 8.5 us moved gap_ns by up to 0.54 ns. The clocks testbench instead starts with the pump's flying capacitors
at their settled levels and opens its window at 10 us, and its figures stay within the spread that the old window
itself showed between start times of 18 and 26 us (gap_ns 18.96 to 19.23 ns at tt).

Detector bias slow to start after a fast hold ramp
--------------------------------------------------

With the lower-threshold option, pump_delivery at ss read 4.224 uA where the detector of c343cd1 gave 4.599 uA in the
same pump testbench (the old detector swapped into the new deck read 4.599). A probe on the detector's hold pin showed
0.51 uA in the delivery window, all of it in the Schmitts' PMOS. The testbench ramps the hold to 1.95 V in 20 us. The
legs' gates couple PB up with the hold, and at ss, 0 C the reference pulls it back at 0.6 nA, so for about 70 us after
the ramp the legs are off and every Schmitt node sits near 0.6 V with its inverter drawing current (up to 2.6 uA in a
run of the detector and hand-off blocks alone). The lower Schmitt's five legs add about half to PB's load, which
lengthens that start. Two attempts were not kept:

- A current-starved first stage on LOWTH, as on TEST, so that a strap coupled up by the ramp draws no current: 4.100
  uA, worse, because the stage's leg is off while PB starts and the strap then reads as tied high for that time.
- A 0.5 pF MIM from PB to VSS, so that PB stays near the middle of a fast ramp: the rising ramp came up in 10 us, but
  on the falling ramp PB followed the hold down, the legs turned off and the hysteresis read 390 mV at ss.

The strap keeps its plain inverters, with a 50 fF MIM on the pin against ramp coupling. pump_delivery at ss reads
4.224 uA, 69 % above its limit, and the slow bias start is listed in signoff/pending.

Pump testbench lost the other blocks' schematics
------------------------------------------------

The deck builder's `includes` argument was removed as unused after the lower-threshold work, but the pump testbench still
passed the other blocks' schematic paths as its fourth argument, which then became extra netlist lines. Every pump run
stopped with a TypeError, so pump_delivery, pump_forward_bias, pump_body_charge and disconnect_drop had no value and
the sign-off of 1942623 failed in CI. The pump testbench now passes the blocks as `.include` lines, and a test reads
them in its probe deck.

Power testbench's window started in the non-overlap gap
-------------------------------------------------------

ngspice 45's `meas tran ... when ... rise=1 td=...` misplaces a crossing that falls between the first and second time
points after td, because it extrapolates from the step after it. On the schematic run of 1942623 the power testbench's
window began at 99.986 us where PHI1 crossed at 100.0046 us, so it held 60 periods and 18.7 ns of gap, which carries the
last stage's backward current (iout 2.087 against 2.108 uA). The power testbench now finds PHI1's rises from the time
points with vector operations, and a test runs that code in ngspice on a case that shows the fault. The efficiency,
oscillator, pump and clocks testbenches keep `meas when` with td. With the lines crossing at mid swing there is no gap
for a misplaced start to catch, and a step of 5 ns is under 0.02 % of the efficiency testbench's 60 periods; this was
not measured.

Crossing spread over mismatch at ss
-----------------------------------

The first break-before-make drivers took each NMOS gate's make through a 1 um inverter after the PMOS gate's
pre-driver. At ss, 0 C these inverters switch near threshold, and 30 mismatch samples of the clocks testbench spread
the crossing from 12.3 ns with both lines high to 15.4 ns with both low (the first run of the two rows, with limits of
6 and 12 ns). The pre-drivers in the make path are now 3/2 um and 4 um, which cut the spread at ss to 6.8 ns high and
8.8 ns low, and the PMOS gates' make device was set again to centre the crossing (3.8 um).

Crossing hinges on the PMOS gate's make device
----------------------------------------------

The make device of each PMOS gate driver sets how far the rising line lags the falling one, and at ss, 0 C it works near
threshold. At 2.75 um it left both lines low for 3.8 ns at ss and both high for 2.8 ns at ff, at 2.5 um both low for
8.7 ns at ss, and at 2 um for 18.6 ns. A 6/0.5 um device of the same W/L as 4/0.35 um moved ss from 0.7 ns low to
10.4 ns high. We keep L at 0.35 um and centre with the width, and read the two rows over mismatch at every corner.

First crowbar measure counted a kicked line
-------------------------------------------

The first overlap figure counted the time in which an output stage's PMOS and NMOS both carried more than 10 uA. At ff it
read 1.8 ns, but at those points the floating line had been kicked to 0.66 V by the other line through the pump, and
its PMOS was returning charge to VDRV while its NMOS turned on, which is no crowbar. The figure now counts only the time
with the line below VIN. A threshold of 10 uA also missed a real crowbar of 2.2 uA at ss, while at ff, 70 C the PMOS
leaks 8.4 uA when off. Each device's threshold is now 1 uA or three times its own off-state current in the same run,
whichever is more.

Planted faults that the interlock absorbed
------------------------------------------

The fault for the drive timing was meant to turn the rising line's PMOS on before the same line's NMOS is off. Each
try was run with the clocks testbench at the three corners:

- The off senses strapped to VDD at both NANDs: 26 ns of crowbar at tt and 18 ns at ff, but none at ss, where the
  make pair's own pre-driver and driver still lag the other pair's break.
- The NMOS sense taken from its driver's input instead of the gate: no crowbar at any corner.
- The NMOS sense taken from the other line's gate, or the PMOS gate's two-inverter sense copied for the NMOS gates:
  the interlock waits for itself and the clocks stop.

The fault kept wires the gate driver of PHI1's PMOS to the ring's clock, which bypasses the interlock: 56, 39 and 27 ns
of crowbar over two periods at ss, tt and ff.

Pump testbench too short for a slower clock
-------------------------------------------

With the ring at 0.72 MHz at ss, the pump testbench's 100 periods from 70 us ended past its 210 us transient, so it
stopped with "clock too slow for 100 periods". The transient now runs to 240 us. The run still halts one microsecond
after the window, so a faster clock costs nothing more.

Negative values in a composed vector
------------------------------------

`compose skews values $&skew12 $&skew21` with two negative skews gave one value, their sum: ngspice read
"-2.23e-09 -2.31e-09" as a subtraction. The clocks testbench picks the smaller and larger skew with `if` instead.

Dark-window testbench stalled on a pre-charged VSW
--------------------------------------------------

The first testbench for the dark window with the disconnect on started VSW at 0.79 V while the cell was still dark,
and the solver stalled on the VIN switch's well WB ("Timestep too small" at xdut.xhandoff.wb) until the run met its
15-minute limit. VSW is no longer pre-charged and comes up with the cell, and only the hold and the pump's nets start
near their lit levels.

Pre-charge on net names that do not exist
-----------------------------------------

ngspice stops on an `.ic` with an expression for a net that does not exist, and with a plain number only warns "IC on
non-existent node", which signoff counts as a failed run. Inside esscoldstart the pump keeps its extracted net names,
so the dark-window testbench sets plain numbers on those names alone, and it cannot run with `--schematic`.

Pump fault with no delivery figure
----------------------------------

With the planted fault that puts both branches of the second stage on one phase, the two branches are alike, so the
extraction cannot tell the stage's flying nodes apart and leaves them unnamed. The pump testbench's forward-bias measure
then stopped on `Error: RHS "v(xdut.xpump.xstage2_a)" invalid`, the whole command exited with 1, and the fault check
found no delivery figure to fail (the CI run of 6e03c23). The testbench now looks up all eight flying nodes first and
measures the forward bias only when every one exists; otherwise it prints which were found and no forward-bias figure,
while the delivery is still printed (-0.004 uA at tt with the fault, 7.64 uA without it, signoff sim at tt). Two
ngspice traps on the way: `$?&v(...)` does not expand with a `{$k}` inside it, so the eight names are written out, and
`continue` inside an inner `foreach` ended the outer loop as well, so the guard is an `if`.

Stopped testbench over its time-out on a busy host
--------------------------------------------------

In a clean-clone run of cde25c6 the stopped testbench at ff, 0 C, VIN 0.8 V had not finished after the 15 minutes that
the configuration allowed it, so its four rows gave no value, and the whole run counted 310.0 and 2.0 CPU minutes by the
kernel's count, against 102.6 earlier the same day for 6e03c23, whose testbenches differ only in the pump
testbench's forward-bias guard. The host was loaded: one clocks run took 18.4 CPU seconds alone, 18.5 to 24.2 with four
at a time and 24.5 to 36.7 with eight at a time, and the stopped run took 10.5 to 11.1 CPU minutes with three other
runs beside it. The limits of 5 to 20 minutes that the configuration set below signoff's
default of 30 were a guard against a stalled run; every testbench now has the default, which still ends one.

CPU cuts looked at after the crossing oscillator
------------------------------------------------

The crossing oscillator's sharper edges and the slower clock made the whole-circuit runs dearer (one model run at tt,
`signoff sim` with a CI run beside it, took 16 CPU minutes: 10.7 in the staircase, 2.6 in the reference and 1.6 in the
cold start). Taken: the clocks testbench
ran to 16 us although its last measure lies before the third PHI1 rise after 10 us. It now halts on the first PHI1 rise
past 0.25 V after 10 us, reads the period from two rises after 6 us, and ends at 10 us plus 3.3 periods (at 16 us where
no period is read). Its figures are the same to every printed digit in the run decks of the cde25c6 run at tt, ss sample
7 and ff sample 3, and in `signoff sim` at tt and at ss with two samples; a run at tt took 23.5 against 34.4 CPU seconds
side by side. Looked at and not taken, since each moved figures:

- The KLU solver in the testbenches that use ngspice's default one: the coldstart run at tt took 150 against 169 CPU
  seconds and the stopped run at ff, 0 C 628 against 665, with figures moved in the fourth or fifth digit
  (handoff_vhold 1.78830 against 1.78807 V).
- A 20 ns step in the model's reference run: 94 against 155 CPU seconds, with the reference current 8.654 against
  8.684 uA at tt (0.34 %).
- Shorter staircase levels in the model testbench: at ss the two halves of a level still differ by up to 1.8 % (5.2 %
  at 0.3 V) in the model run at ss of the cde25c6 run, so the levels are not longer than they need to be there.

CPU cuts for the 120-minute budget
----------------------------------

The project's CI run of the tree before this change counted 150 CPU minutes against the budget of 120. We timed single
runs with `signoff sim --corner` and one thread each, seven or eight runs side by side, on the testbenches that still
stepped at 5 ns or 2 ns or used ngspice's default solver, and took what saved time without moving a figure by more than
its measure's own scatter:

- A 10 ns step in the pump, efficiency, model staircase and model reference testbenches, as in the cold-start and model
  cold-start ones. The staircase run at tt took 138 against 207 CPU seconds, each level's current moving by 0.3 % or
  less (6.297 against 6.315 uA at a 2.2 V hold). The pump run at tt read 7.6370 against 7.6406 uA, at ss 3.8722
  against 3.876 uA.
- The KLU solver in the pump, efficiency, stopped and full-start testbenches: the pump at ss 66.6 against 79.3 CPU
  seconds with the same delivery to four digits, the stopped run at ff 382 against 465 with the same ratings and hold
  current, and the full start 52 against 57 with the start-up cost 3.047 against 3.049 %.
- A 4 ns step in the oscillator testbench: 62 against 102 CPU seconds at tt, with the core current 1.0764 against
  1.0747 uA and the start 1.008 against 1.006 us.

The peak forward bias in the pump is the figure that a step moves most: at tt it read 143.4 mV at 5 ns, 149.0 at
10 ns and 162.1 with KLU as well, and at ss 185.1 against 203.6 mV, still a third under its 300 mV limit. The
efficiency row read 52.88, 53.20 and 52.46 % in the same three runs. Looked at and not taken:

- A 3 ns or 4 ns step in the clocks testbench: the both-high and both-low times of the same mismatch samples moved by
  up to 0.7 ns and 1.4 ns, against 0.6 ns of margin on the both-high row.
- KLU in the oscillator testbench: its run at ss had not finished after 20 minutes against 38 s with the default
  solver, so it stays off there.
- KLU in the cold-start and stress testbenches: the same CPU time within 3 %.

The detector testbench's 90 mismatch samples ran all three of its transients, though only the ramps' figures (threshold,
hysteresis and BOR level) have rows over mismatch. A sample now ends after the ramps: the deck reads the kit's mismatch
switch and quits there. One sample at tt took 2.5 against 6.3 CPU seconds, with the same figures (sample 1 at tt reads
1.594151 V in both), and the corner runs still run all three.

Dark start handed off far above the threshold at 0 C
----------------------------------------------------

Started dark with an empty hold at VIN 0.8 V, the whole circuit set the latch at a 2.34 V hold at tt, 0 C and 2.76 V
at ss, 0 C, and with LOWTH tied to the hold at 1.66 to 2.76 V over the 0 C crossings (`signoff sim
signoff/esscoldstart.toml darkstart` before the repair). The detector testbench's 2 V/ms ramps had read 1.56 to 1.61 V.
At VIN 0.8 V the pump lifts the hold at 40 to 55 V/ms. The detector's bias node PB carries the gates of every mirror
leg, whose load is on VH, and only the native reference (0.6 nA at ss, 0 C) opens VH - PB, so PB rode up with the
hold and BG held the Schmitts footed off until the ramp slowed.

- XMsu pulls PB to VSS while BG is low. With it DET rose at a 1.75 V hold at ss, 0 C. The same slow start had held
  PB for about 70 us after the pump testbench's 20 us hold ramp at ss, 0 C, while the detector drew about 0.38 uA of
  the delivery (a pending row until now). With the start, pump_delivery at ss reads 4.193 against 3.872 uA (`signoff
  run` before and after the repair).
- The hand-off block then held the latch clear through TEST: its own bias was as slow, and XT, charged by one mirror
  leg, lagged the hold. It has the same start, BG against a fifth of its reference. A MIM from VH to XT, tried first,
  kept XT up on the ramp but delayed the hand-off after TEST falls at a 3.6 V hold (the stress testbench's empty start
  at ff, 0 C saw the clocks run after its guard) and was taken out. A second XT leg was tried and not kept, since one
  leg holds once the bias is up.
- With the bias up, the lower Schmitt still tripped 0.15 V above its slow-ramp level at ss on a 50 V/ms ramp (1.53
  against 1.38 V on the detector alone), 0.12 V at tt and 0.08 V at ff. About half is PB's lag on the ramp (VH - PB
  reads 1.00 against 0.955 V), the rest the nanoamp legs slewing XL. Neither a stronger reference with wider inputs, a
  weaker start, a smaller XL load nor a cascode bought more than 20 mV. The lower Schmitt's input went from W 6.4 to
  8 um, which lowers both of its trips by about 25 mV, and its second hysteresis leg from L 8 to 20 um, which lowers the
  rising trip alone. The slow-ramp rising trip now lies near 1.34 V, the falling trip keeps 117 mV above BOR in the
  worst mismatch sample, and the dark start in the lower mode hands off at 1.36 to 1.45 V.
- The start acts only while BG is low, so falls do not see it. A deck of the detector alone at 0 C (not kept in the
  project) read the standard falling trip on 5 and 20 V/ms falls within 2 mV of the design before the start at tt,
  ss and ff. On a 50 V/ms fall both designs trip far below the slow-ramp level at ss (0.69 V before, 0.28 V after),
  since the legs' bias lags the falling hold; tt and ff read the same as before.
- After these changes the coldstart testbench at tt, 70 C, VIN 0.8 V cleared the latch when DET fell 16 us after EN:
  DET fell in under 10 ns, inside one 20 ns step, and the solver took the latch to its other state. The same deck with
  a 5 ns step limit kept it set. DET's pull-down is now L 4 um, so its fall spans several steps.
  Below about 1 V of hold DET can drift up to half the hold while BOR keeps the latch clear (the detector alone at
  ff did so before these changes too). With the bias start and the weaker pull-down it did so at tt as well, and the
  coldstart testbenches read 0.68 V as the threshold and pre-charged the hold to 0.58 V (clean-clone CI run of
  4082b1c, every row met). They now read the threshold at the last DET rise, the one that halts the run:
  1.618 V and 1.372 V at tt (`signoff sim` of coldstart and coldstart_lower at tt).
- One full run of the configuration on the way read ratings at 96.4 % at ff, 0 C, VIN 0.8 V: the DG pull-down's
  middle node DN stood at 5.26 V, 1.7 V above the hold, for one 4.6 ns step while the latch set. No charge path can
  lift DN above the hold, and the same testbench with 1 fF wire estimates on the new bias-start nodes BA and BGB, which
  every internal node carries (RV-8), read 89.25 % as before. The pending row on the ratings margin stands.
