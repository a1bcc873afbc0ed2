efficiency: hold output power over cell input power, iload on the hold, hand-off held off by TEST
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* CELL, TOP, TEST AND LOAD
Xcell vin 0 solar_cell tlight=1u tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Vtest testsrc 0 PWL(0 0 0.5u 0 0.7u 1.2)
Rtest testsrc test 1k
Iload vhold 0 {iload}

.control
set num_threads=1
option klu
save v(vhold) v(vin) v(xcell.open) v(xdut.vsw) v(xdut.phi1) v(xdut.xhandoff.q) v(xdut.xhandoff.qb) v(en)

* The run halts at a PHI1 edge after 200 us to find the period, then ends a period past the
* window, since nothing later is measured. A halt on time alone would change the steps that follow.
stop when v(xdut.phi1) > 0.2 when time > 200u
tran 10n 260u 0 uic
if time[length(time) - 1] < 259u
  delete all
  let phi_mid = 0.5 * vecmax(v(xdut.vsw))
  meas tran early_begin when v(xdut.phi1)=$&phi_mid rise=1 td=180u
  meas tran early_tenth when v(xdut.phi1)=$&phi_mid rise=11 td=180u
  let stop_s = early_begin + 6.1 * (early_tenth - early_begin)
  set stop_at = "$&stop_s"
  stop when time > $stop_at
  resume
end
delete all

echo "latch at start:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]

* WINDOW
* 60 clock periods from the first PHI1 rise after 180 us, when the hold has settled (its time
* constant is Rout x 200 pF, about 20 us at tt)
let phi_mid = 0.5 * vecmax(v(xdut.vsw))
let t_begin = -1
let t_end = -1
meas tran t_begin when v(xdut.phi1)=$&phi_mid rise=1 td=180u
meas tran t_end when v(xdut.phi1)=$&phi_mid rise=61 td=180u
if t_end <= t_begin
  echo "no clock after 180 us"
  quit 1
end
set from_s = "$&t_begin"
set to_s = "$&t_end"

* POWER
let cell_power = v(vin) * (v(xcell.open) - v(vin)) / 200
let load_power = v(vhold) * @iload[dc]
let power_in = -1
let power_out = -1
meas tran power_in avg cell_power from=$from_s to=$to_s
meas tran power_out avg load_power from=$from_s to=$to_s
let eta_pct = 100 * power_out / power_in

* SETTLING
let hold_start = -1
let hold_stop = -1
meas tran hold_start find v(vhold) at=$from_s
meas tran hold_stop find v(vhold) at=$to_s
let hold_drift_mv = 1000 * (hold_stop - hold_start)

echo "hold_v = $&hold_stop"
echo "hold_drift_mv = $&hold_drift_mv"
let pin_uw = 1e6 * power_in
echo "pin_uw = $&pin_uw"
echo "eta_pct = $&eta_pct"
.endc
.end
