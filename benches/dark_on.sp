esscoldstart dark with the output disconnect on: TEST high, hold kept at 3.0 V, then the cell dark
.include ../spice/esscoldstart.sp
.include solar_cell.inc

.param tdark=40u

* CELL AND TOP
* lit from 1 us and dark from tdark with TEST high throughout
Xcell vin 0 solar_cell tlight=1u tramp=10u tdark={tdark}
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Vtest testsrc 0 1.2
Rtest testsrc test 1k

* CONVERTER
* Keeps the hold at 3.0 V through 1 kohm, a level the pump reaches at ff, 0 C, VIN 0.8 V, so
* the pump delivers into the hold through the disconnect until the light fails.
Vkeep keep 0 3.0
Rkeep keep vhold 1k

* PRE-CHARGE
* The hold and the pump start at their lit levels at VIN 0.8 V, so that the run only has to settle
* them: the stage outputs' means, and both flying nodes of a stage at its input, where they sit
* before the oscillator starts and both phases are still low (levels from a 300 us run from an
* empty pump at ff, 0 C). The inner nets carry the extracted pump's
* names, since ngspice stops on an .ic for a net that does not exist. VSW is left to the cell:
* pre-charged with VIN at zero, it stalled the solver on WB.
.ic v(vhold)=3.0 v(xdut.vpump)=3.0 v(xdut.out1)=1.342 v(xdut.out2)=1.895 v(xdut.out3)=2.448
.ic v(xdut.xpump.xstage1_a)=0.8 v(xdut.xpump.xstage1_b)=0.8
.ic v(xdut.xpump.xstage2_a)=1.342 v(xdut.xpump.xstage2_b)=1.342
.ic v(xdut.xpump.xstage3_a)=1.895 v(xdut.xpump.xstage3_b)=1.895
.ic v(xdut.xpump.xstage4_a)=2.448 v(xdut.xpump.xstage4_b)=2.448
.csparam dark_edge={tdark}

* TIME-STEP GUARD
* As in the stopped testbench: breakpoints 40 ns apart hold the step under 16 ns while the
* clocks run, up to 40 us after the dark edge, and the stopped circuit is then stepped by up to 1 us.
Vguard guard 0 PULSE(0 1 0 40n 40n 40n 160n 500)
Rguard guard 0 1meg

.control
set num_threads=1
set filetype=binary
save all
save @m.xdut.xhandoff.xpdis.msky130_fd_pr__pfet_g5v0d10v5[vth]

* LIT UNTIL 40 US, DARK FROM THERE, SETTLED BY 840 US
* Points before 20 us are not kept, because nothing is read there.
tran 10n 840u 20u 1u uic

set inner = ( xdut.xpump.xstage1_a xdut.xpump.xstage1_b xdut.xpump.xstage2_a xdut.xpump.xstage2_b xdut.xpump.xstage3_a xdut.xpump.xstage3_b xdut.xpump.xstage4_a xdut.xpump.xstage4_b )

* no hand-off: TEST holds the latch clear
echo "latch at 20 us:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
let en_rel = v(en) - 0.5 * v(vhold)
let en_margin = 1
meas tran en_margin max en_rel
if en_margin > 0
  echo "EN rose with TEST high"
  quit 1
end

* LIT PUMP SETTLED
* 10 us averages of the pump's outputs move by less than 5 mV over the last 20 us before the edge
let from1 = dark_edge - 20u
let from2 = dark_edge - 10u
let lit_drift_mv = 0
foreach node xdut.vsw xdut.out1 xdut.out2 xdut.out3 xdut.vpump
  let early = -1e3
  let late = 1e3
  meas tran early avg v($node) from=$&from1 to=$&from2
  meas tran late avg v($node) from=$&from2 to=$&dark_edge
  let node_drift = 1e3 * abs(late - early)
  if node_drift > lit_drift_mv
    let lit_drift_mv = node_drift
  end
end
echo "lit_drift_mv = $&lit_drift_mv"
if lit_drift_mv > 5
  echo "the lit pump has not settled before the dark edge"
  quit 1
end

* DISCONNECT AT THE DARK EDGE
* It conducts if its gate stays further below the hold than its threshold over the last 10 us,
* which span about ten pump periods.
let gate_drop = v(vhold) - v(xdut.xhandoff.dg)
meas tran dark_gate_drop_v find gate_drop at=$&dark_edge
let dark_gate_drop_min_v = 0
meas tran dark_gate_drop_min_v min gate_drop from=$&from2 to=$&dark_edge
meas tran disconnect_vth find @m.xdut.xhandoff.xpdis.msky130_fd_pr__pfet_g5v0d10v5[vth] at=$&dark_edge
let dark_disconnect_vth_v = abs(disconnect_vth)
* nothing but the pump feeds the hold, so current into the converter is delivery
let keep_current = (v(vhold) - v(keep)) / 1k
meas tran keep_current_avg avg keep_current from=$&from2 to=$&dark_edge
let dark_keep_ua = keep_current_avg * 1e6
let dark_disconnect_on = dark_gate_drop_min_v gt dark_disconnect_vth_v
echo "dark_gate_drop_v = $&dark_gate_drop_v"
echo "dark_gate_drop_min_v = $&dark_gate_drop_min_v"
echo "dark_disconnect_vth_v = $&dark_disconnect_vth_v"
echo "dark_keep_ua = $&dark_keep_ua"
echo "dark_disconnect_on = $&dark_disconnect_on"
if dark_disconnect_on < 1
  echo "the disconnect is off at the dark edge, so the window does not test a conducting disconnect"
  quit 1
end

* CLOCKS STOPPED AFTER THE GUARD
* The phases come to rest near VSW, which the pump holds above VSS, so the check is on their
* swing in each 10 us rather than on their level.
let guard_end = dark_edge + 40u
let dark_clock_swing_v = 0
let window = guard_end
while window < 830u
  let window_end = window + 10u
  foreach phase xdut.phi1 xdut.phi2
    let phase_high = 10
    let phase_low = -10
    meas tran phase_high max v($phase) from=$&window to=$&window_end
    meas tran phase_low min v($phase) from=$&window to=$&window_end
    if phase_high - phase_low > dark_clock_swing_v
      let dark_clock_swing_v = phase_high - phase_low
    end
  end
  let window = window_end
end
echo "dark_clock_swing_v = $&dark_clock_swing_v"
if dark_clock_swing_v > 0.1
  echo "the clocks still run after the guard"
  quit 1
end

* SETTLED BY THE END
* no pump node moves by more than 1 mV in the last 10 us
let dark_settle_mv = 0
foreach node xdut.vsw xdut.out1 xdut.out2 xdut.out3 xdut.vpump $inner
  let node_high = 1e3
  let node_low = -1e3
  meas tran node_high max v($node) from=830u to=840u
  meas tran node_low min v($node) from=830u to=840u
  let node_move = 1e3 * (node_high - node_low)
  if node_move > dark_settle_mv
    let dark_settle_mv = node_move
  end
end
echo "dark_settle_mv = $&dark_settle_mv"
if dark_settle_mv > 1
  echo "the dark pump has not settled"
  quit 1
end
meas tran dark_on_vpump find v(xdut.vpump) at=840u
write dark_on.raw
.endc
.end
