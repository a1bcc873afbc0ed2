esscoldstart terminal-pair stress at the highest cell voltage, up to the settled stopped pump
.include ../spice/esscoldstart.sp
.include solar_cell.inc

.param trelease=60u tconnect=0 nguard=500

* CELL AND TOP
Xcell vin 0 solar_cell tlight=1u tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p

* TEST at its lowest valid high level, 1.2 V, through 1 kohm with 100 ns edges
Vtest testsrc 0 PWL(0 0 0.5u 0 0.6u 1.2 {trelease} 1.2 {trelease+0.1u} 0)
Rtest testsrc test 1k

* HOLD SOURCE
* The converter's stand-in: 4.0 V through 1 kohm, connected at tconnect and kept to the end.
Vkeep keep 0 PWL(0 0 10u 4.0)
Skeep vhold keep connect 0 hold_switch
Vconnect connect 0 PULSE(0 1 {tconnect} 0.1u 0.1u 1 2)
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e13

* TIME-STEP GUARD
* ngspice keeps one step limit for a whole analysis. The guard's breakpoints, 40 ns apart, hold
* the step under 16 ns while the clocks run, and the stopped circuit is then stepped by up to 1 us.
* Each run checks that both phases stay below 0.1 V once the guard has ended.
Vguard guard 0 PULSE(0 1 0 40n 40n 40n 160n {nguard})
Rguard guard 0 1meg

.control
set num_threads=1
set filetype=binary

* RUN 1: EMPTY HOLD LIFTED BY THE PUMP WITH TEST HIGH, RELEASED, THEN KEPT AT 4.0 V AFTER EN
alterparam trelease=150u
alterparam tconnect=170u
alterparam nguard=1060
reset
tran 10n 6m 0 1u uic
echo "latch at start, empty hold:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
meas tran empty_vhold_release find v(vhold) at=149u
meas tran empty_en_connect find v(en) at=169u
meas tran empty_en_end find v(en) at=5.99m

* clocks stopped when the guard ends
let clock_peak = 10
meas tran clock_peak max v(xdut.phi1) from=170u to=6m
let empty_clock_v = clock_peak
meas tran clock_peak max v(xdut.phi2) from=170u to=6m
if clock_peak > empty_clock_v
  let empty_clock_v = clock_peak
end
echo "empty_clock_v = $&empty_clock_v"
if empty_clock_v > 0.1
  echo "run 1: the clocks still run after the step guard"
  quit 1
end

* settled: no pump node moves by more than 1 mV in the last 10 us
let empty_settle_mv = 0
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
  if node_move > empty_settle_mv
    let empty_settle_mv = node_move
  end
end
echo "empty_settle_mv = $&empty_settle_mv"
if empty_settle_mv > 1
  echo "run 1: the stopped pump has not settled"
  quit 1
end
write stress_empty.raw
destroy all

* RUN 2: HOLD KEPT AT 4.0 V FROM THE START, TEST RELEASED AT 60 US
alterparam trelease=60u
alterparam tconnect=0
alterparam nguard=500
reset
tran 10n 6m 0 1u uic
echo "latch at start, full hold:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
meas tran full_vhold_release find v(vhold) at=59u
meas tran full_en_end find v(en) at=5.99m

* clocks stopped
let clock_peak = 10
meas tran clock_peak max v(xdut.phi1) from=80u to=6m
let full_clock_v = clock_peak
meas tran clock_peak max v(xdut.phi2) from=80u to=6m
if clock_peak > full_clock_v
  let full_clock_v = clock_peak
end
echo "full_clock_v = $&full_clock_v"
if full_clock_v > 0.1
  echo "run 2: the clocks still run after the step guard"
  quit 1
end

* settled
let full_settle_mv = 0
* the inner nets named by the first run
foreach node xdut.vsw xdut.out1 xdut.out2 xdut.out3 xdut.vpump $inner
  let node_high = 1e3
  let node_low = -1e3
  meas tran node_high max v($node) from=5.99m to=6m
  meas tran node_low min v($node) from=5.99m to=6m
  let node_move = 1e3 * (node_high - node_low)
  if node_move > full_settle_mv
    let full_settle_mv = node_move
  end
end
echo "full_settle_mv = $&full_settle_mv"
if full_settle_mv > 1
  echo "run 2: the stopped pump has not settled"
  quit 1
end
write stress_full.raw
.endc
.end
