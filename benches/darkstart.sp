esscoldstart whole circuit: hold level at hand-off from a dark start, both threshold options
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* A dark start ramps the hold as fast as the pump can, 40 to 55 V/ms at VIN 0.8 V, so the
* detector's bias must be up before the hold nears the threshold. The figure is the hold when EN
* rises. The pump stops once the latch sets, so this is the hold at the DET edge that set it, or
* higher if anything held the latch clear past that edge.
.param lowsel=0

* CELL, TOP AND LOADS
* Every node starts at 0 V and the cell is lit by a 5 us ramp. TEST is driven low. LOWTH sits on
* VSS (lowsel 0) or on the hold (lowsel 1).
Xcell vin 0 solar_cell tlight=1u tramp=5u
Xdut vin vhold test lowth en 0 esscoldstart
Vtest test 0 0
Blowth lowth 0 V = {lowsel} * v(vhold)
Cen en 0 1p
Iload vhold 0 {iload}

.control
set num_threads=1
option klu
save v(vhold) v(en)

* Each run halts once EN is up and ends 2 us later, so the last EN rise is the hand-off
let k = 0
while k < 2
  alterparam lowsel = $&k
  reset
  stop when v(en) > 1
  tran 10n 400u uic
  if time[length(time) - 1] < 399u
    delete all
    let stop_s = time[length(time) - 1] + 2u
    set stop_at = "$&stop_s"
    stop when time > $stop_at
    resume
  end
  delete all
  let en_rel = v(en) - 0.5 * v(vhold)
  let en_s = -1
  meas tran en_s when en_rel=0 rise=last
  if en_s < 0
    echo "run $&k: no enable within 400 us"
    quit 1
  end
  meas tran handoff find v(vhold) at=en_s
  let enable_us = (en_s - 1u) * 1e6
  echo "run $&k: EN at $&enable_us us"
  if k = 0
    echo "handoff_v = $&handoff"
  else
    echo "handoff_lower_v = $&handoff"
  end
  destroy all
  let k = k + 1
end
.endc
.end
