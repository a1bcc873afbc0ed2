esscoldstart whole circuit: brown-out with no converter, then a second hand-off
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* CELL, TOP AND LOADS
* TEST is left open and nothing takes over the hold after EN
Xcell vin 0 solar_cell tlight=35u tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Iload vhold 0 {iload}

* HOLD PRE-CHARGE THROUGH 1 KOHM
* 1.3 V lies above the highest BOR level and below the lowest threshold, so the latch starts
* clear and the pump must lift the hold through the threshold.
Vpre pre 0 PWL(0 0 20u 1.3)
Spre vhold pre release 0 hold_switch
Vrelease release 0 PWL(0 1 30u 1 30.1u 0)
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e13

.control
set num_threads=1
save v(vhold) v(en) v(vin) v(xdut.vsw) v(xdut.xhandoff.q) v(xdut.xhandoff.qb) v(xdut.xhandoff.g)

* Nothing is measured after the second rise of EN, so the run halts at each edge of EN after the
* light and ends 2 us past the second rise. EN above 1 V or below 0.3 V has passed half the hold
* at any hold from 0.6 V to 2 V.
stop when time > 35u when v(en) > 1
tran 20n 400u uic
if time[length(time) - 1] < 399u
  delete all
  stop when v(en) < 0.3
  resume
end
if time[length(time) - 1] < 399u
  delete all
  stop when v(en) > 1
  resume
end
if time[length(time) - 1] < 399u
  delete all
  let stop_s = time[length(time) - 1] + 2u
  set stop_at = "$&stop_s"
  stop when time > $stop_at
  resume
end
delete all
echo "latch at start:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]

* EDGES OF EN
let en_rel = v(en) - 0.5 * v(vhold)
let first_rise = -1
let first_fall = -1
let second_rise = -1
meas tran first_rise when en_rel=0 rise=1 from=35u
if first_rise > 0
  meas tran first_fall when en_rel=0 fall=1 from=first_rise
end
if first_fall > 0
  meas tran second_rise when en_rel=0 rise=1 from=first_fall
end

* FIGURES
* The switch gate must be back at VSS while the hold is still above 1.0 V, and the VIN side
* must run again: VSW back above 90 % of VIN before the second rise.
let restart = 0
if first_rise > 0 and first_fall > first_rise and second_rise > first_fall
  meas tran fall_hold find v(vhold) at=first_fall
  meas tran rise_hold find v(vhold) at=second_rise
  meas tran vsw_low min v(xdut.vsw) from=first_rise to=first_fall
  meas tran vsw_back max v(xdut.vsw) from=first_fall to=second_rise
  meas tran vin_back max v(vin) from=first_fall to=second_rise
  let enable1_us = (first_rise - 35u) * 1e6
  let off_us = (first_fall - first_rise) * 1e6
  let restart_us = (second_rise - first_fall) * 1e6
  echo "enable1_us = $&enable1_us"
  echo "off_us = $&off_us"
  echo "restart_us = $&restart_us"
  echo "bor_fall_v = $&fall_hold"
  echo "vth2_v = $&rise_hold"
  echo "vsw_low_v = $&vsw_low"
  if vsw_back > 0.9 * vin_back and fall_hold > 0.9
    let restart = 1
  end
end
echo "restart = $&restart"
.endc
.end
