esscoldstart whole circuit: hold level at hand-off from a dark start, both threshold options
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* A dark start ramps the hold as fast as the pump can, 40 to 55 V/ms at VIN 0.8 V, so the
* detector's bias must be up before the hold nears the threshold. The figure is the hold at the
* DET edge that sets the latch, not at a slow ramp's trip.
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
save v(vhold) v(en) v(xdut.det)

* Each run halts once EN is up and ends 2 us later, so the last DET rise is the edge that set
* the latch.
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
  let en_s = -1
  meas tran en_s when v(en)=1 rise=1
  if en_s < 0
    echo "run $&k: no enable within 400 us"
    quit 1
  end
  let det_rel = v(xdut.det) - 0.5 * v(vhold)
  meas tran det_s when det_rel=0 rise=last
  meas tran det_v find v(vhold) at=det_s
  let enable_us = (en_s - 1u) * 1e6
  echo "run $&k: EN at $&enable_us us"
  if k = 0
    echo "handoff_v = $&det_v"
  else
    echo "handoff_lower_v = $&det_v"
  end
  destroy all
  let k = k + 1
end
.endc
.end
