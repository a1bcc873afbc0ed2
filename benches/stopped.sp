esscoldstart stopped pump: hold kept at 4.0 V after a hand-off at the threshold, then TEST raised again, then the cell dark
.include ../spice/esscoldstart.sp
.include solar_cell.inc

.param traise=6m tdark=6.2m

* CELL AND TOP
* dark from tdark with TEST still high
Xcell vin 0 solar_cell tlight=1u tramp=10u tdark={tdark}
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p

* TEST low through 1 kohm, raised to 1.2 V at traise with a 100 ns edge
Vtest testsrc 0 PWL(0 0 {traise} 0 {traise+0.1u} 1.2)
Rtest testsrc test 1k

* CONVERTER
* Takes the hold over at 60 us, well after EN, and lifts it from 1.6 V to 4.0 V in 20 us.
Vkeep keep 0 PWL(0 1.6 60u 1.6 80u 4.0)
Skeep vhold keep connect 0 hold_switch
Vconnect connect 0 PULSE(0 1 60u 0.1u 0.1u 1 2)
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e13

* TIME-STEP GUARD
* ngspice keeps one step limit for a whole analysis. The guards' breakpoints, 40 ns apart, hold
* the step under 16 ns while the clocks run, and the stopped circuit is then stepped by up to 1 us.
* The run checks that both phases stay below 0.1 V outside the guards.
Vguard guard 0 PULSE(0 1 0 40n 40n 40n 160n 500)
Rguard guard 0 1meg
Vguard2 guard2 0 PULSE(0 1 {traise} 40n 40n 40n 160n 1250)
Rguard2 guard2 0 1meg
Vguard3 guard3 0 PULSE(0 1 {tdark} 40n 40n 40n 160n 625)
Rguard3 guard3 0 1meg

.control
set num_threads=1
option klu
set filetype=binary
save all
save @m.xdut.xhandoff.xpdis.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xhandoff.xpwh.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xhandoff.xmdpd.msky130_fd_pr__nfet_05v0_nvt[id] @m.xdut.xhandoff.xmch.msky130_fd_pr__nfet_05v0_nvt[id]
save @m.xdut.xhandoff.xndq.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xhandoff.xnyi.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xhandoff.xnyo.msky130_fd_pr__nfet_g5v0d10v5[id]

* HAND-OFF AT THE THRESHOLD, HOLD KEPT AT 4.0 V UNTIL SETTLED, THEN TEST RAISED AT 6 MS
* Up to 6 ms the run is the stopped state, then the pump runs against the 4.0 V hold, and from
* 6.2 ms the cell is dark with TEST high and the hold still kept at 4.0 V.
tran 10n 12.2m 0 1u uic
echo "latch at start:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
let en_rel = v(en) - 0.5 * v(vhold)
let enable_s = -1
meas tran enable_s when en_rel=0.01 rise=1
meas tran handoff_vhold find v(vhold) at=enable_s
if enable_s < 0 or enable_s > 55u
  echo "no hand-off before the converter takes over"
  quit 1
end

* clocks stopped when the first guard ends
let clock_peak = 10
meas tran clock_peak max v(xdut.phi1) from=80u to=6m
let stopped_clock_v = clock_peak
meas tran clock_peak max v(xdut.phi2) from=80u to=6m
if clock_peak > stopped_clock_v
  let stopped_clock_v = clock_peak
end
echo "stopped_clock_v = $&stopped_clock_v"
if stopped_clock_v > 0.1
  echo "the clocks still run after the step guard"
  quit 1
end

* settled: no pump node moves by more than 1 mV in the last 10 us
let stopped_settle_mv = 0
* an extracted pump names its inner nets xstage1_a where the schematic has xstage1.a
set extracted = "$?&v(xdut.xpump.xstage1_a)"
set inner = ( xdut.xpump.xstage1.a xdut.xpump.xstage1.b xdut.xpump.xstage2.a xdut.xpump.xstage2.b xdut.xpump.xstage3.a xdut.xpump.xstage3.b xdut.xpump.xstage4.a xdut.xpump.xstage4.b )
if $extracted
  set inner = ( xdut.xpump.xstage1_a xdut.xpump.xstage1_b xdut.xpump.xstage2_a xdut.xpump.xstage2_b xdut.xpump.xstage3_a xdut.xpump.xstage3_b xdut.xpump.xstage4_a xdut.xpump.xstage4_b )
end
foreach node xdut.vsw xdut.out1 xdut.out2 xdut.out3 xdut.vpump $inner
  let node_high = 1e3
  let node_low = -1e3
  meas tran node_high max v($node) from=5.99m to=6m
  meas tran node_low min v($node) from=5.99m to=6m
  let node_move = 1e3 * (node_high - node_low)
  if node_move > stopped_settle_mv
    let stopped_settle_mv = node_move
  end
end
echo "stopped_settle_mv = $&stopped_settle_mv"
if stopped_settle_mv > 1
  echo "the stopped pump has not settled"
  quit 1
end

* HOLD CURRENT
* Into the disconnect and the pump behind it, the well switch, and the gate control's paths to
* VSS: the native pull-down, the comparator's reference leg, the NAND pull-down and the inverters.
let hold_current = abs(@m.xdut.xhandoff.xpdis.msky130_fd_pr__pfet_g5v0d10v5[id])
let hold_current = hold_current + @m.xdut.xhandoff.xpwh.msky130_fd_pr__pfet_g5v0d10v5[id]
let hold_current = hold_current + @m.xdut.xhandoff.xmdpd.msky130_fd_pr__nfet_05v0_nvt[id]
let hold_current = hold_current + @m.xdut.xhandoff.xmch.msky130_fd_pr__nfet_05v0_nvt[id]
let hold_current = hold_current + @m.xdut.xhandoff.xndq.msky130_fd_pr__nfet_g5v0d10v5[id]
let hold_current = hold_current + @m.xdut.xhandoff.xnyi.msky130_fd_pr__nfet_g5v0d10v5[id]
let hold_current = hold_current + @m.xdut.xhandoff.xnyo.msky130_fd_pr__nfet_g5v0d10v5[id]
let stopped_hold = -1
meas tran stopped_hold avg hold_current from=5.99m to=6m
let hold_na = stopped_hold * 1e9
echo "hold_na = $&hold_na"
meas tran stopped_vpump find v(xdut.vpump) at=6m

* RETEST
* the disconnect stays off while its gate stays within a threshold of VH
let gate_drop = v(vhold) - v(xdut.xhandoff.dg)
let retest_gate_v = 10
meas tran retest_gate_v max gate_drop from=6m to=6.2m
meas tran retest_vpump_end avg v(xdut.vpump) from=6.15m to=6.2m
let keep_current = (v(keep) - v(vhold)) / 1k
meas tran retest_keep avg keep_current from=6.15m to=6.2m
let retest_keep_ua = retest_keep * 1e6
echo "retest_keep_ua = $&retest_keep_ua"

* DARK WITH TEST HIGH
* clocks stopped when the third guard ends
let clock_peak = 10
meas tran clock_peak max v(xdut.phi1) from=6.3m to=12.2m
let dark_clock_v = clock_peak
meas tran clock_peak max v(xdut.phi2) from=6.3m to=12.2m
if clock_peak > dark_clock_v
  let dark_clock_v = clock_peak
end
echo "dark_clock_v = $&dark_clock_v"
if dark_clock_v > 0.1
  echo "the clocks still run after the cell has gone dark"
  quit 1
end

* settled again by the end of the run
let dark_settle_mv = 0
foreach node xdut.vsw xdut.out1 xdut.out2 xdut.out3 xdut.vpump $inner
  let node_high = 1e3
  let node_low = -1e3
  meas tran node_high max v($node) from=12.19m to=12.2m
  meas tran node_low min v($node) from=12.19m to=12.2m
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
meas tran dark_vpump find v(xdut.vpump) at=12.2m
write stopped.raw
.endc
.end
