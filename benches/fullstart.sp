esscoldstart whole circuit: cold start from an empty hold, and the disconnect's share of it
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* CELL, TOP AND LOADS
* TEST is left open. The load draws iload above 0.1 V and falls linearly to zero at an empty hold.
Xcell vin 0 solar_cell tlight=1u tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Bload vhold 0 I = {iload} * min(1, max(0, v(vhold) / 0.1))

.control
set num_threads=1
option klu
save v(vin) v(vhold) v(en) v(xdut.vpump) v(xdut.vsw) v(xdut.xhandoff.q) v(xdut.xhandoff.qb)

* RUN 1: THE CIRCUIT AS IT IS
* Nothing is measured after EN, so each run halts once EN is up and ends 2 us later. EN above 1 V
* has passed half the hold at any threshold below 2 V.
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
echo "latch at start, cold start:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
let en_rel = v(en) - 0.5 * v(vhold)
let cold_en_s = -1
meas tran cold_en_s when en_rel=0.01 rise=1
if cold_en_s < 0
  echo "run 1: no enable within 400 us"
  quit 1
end
let enable_us = (cold_en_s - 1u) * 1e6
echo "enable_us = $&enable_us"

* the hold starts to rise once the disconnect passes more than the load
let cold_rise_s = -1
meas tran cold_rise_s when v(vhold)=0.1 rise=1
let conduct_us = (cold_rise_s - 1u) * 1e6
echo "conduct_us = $&conduct_us"
meas tran floor_v find v(xdut.vpump) at=cold_rise_s
set cold_enable_us = "$&enable_us"
destroy all

* RUN 2: REFERENCE WITH THE DISCONNECT'S THRESHOLD NEAR ZERO
* The threshold shift of 0.8 V leaves about 0.1 V, so the pump reaches the hold with no floor. The
* difference in enable time is what the floor costs.
let shift = @m.xdut.xhandoff.xpdis.msky130_fd_pr__pfet_g5v0d10v5[delvto] + 0.8
alter @m.xdut.xhandoff.xpdis.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&shift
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
let ref_en_s = -1
meas tran ref_en_s when en_rel=0.01 rise=1
if ref_en_s < 0
  echo "run 2: no enable within 400 us"
  quit 1
end
let reference_us = (ref_en_s - 1u) * 1e6
let ref_rise_s = -1
meas tran ref_rise_s when v(vhold)=0.1 rise=1
meas tran ref_floor_v find v(xdut.vpump) at=ref_rise_s
echo "reference_us = $&reference_us"
let cost_pct = 100 * ($cold_enable_us - reference_us) / $cold_enable_us
echo "cost_pct = $&cost_pct"
.endc
.end
