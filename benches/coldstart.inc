.include ../spice/esscoldstart.sp
.include solar_cell.inc

.param tlight=35u

* CELL, TOP AND LOADS
* TEST and LOWTH are left open: their pull-downs must hold hand-off enabled at the standard threshold
Xcell vin 0 solar_cell tlight={tlight} tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Iload vhold 0 {iload}

* HOLD PRE-CHARGE THROUGH 1 KOHM
.param vpre=0 tramp_pre=20u trelease=30u
Vpre pre 0 PWL(0 0 {tramp_pre} {vpre})
Spre vhold pre release 0 hold_switch
Vrelease release 0 PWL(0 1 {trelease} 1 {trelease+0.1u} 0)
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e13

* CONVERTER STAND-IN
* Takes over the hold only once it has fallen 250 mV below the threshold, about 50 us after EN
* at 1 uA, so the first 20 us after EN see the IP alone and the late window sees a hold that the
* converter keeps up, as the port table asks of it. Its source ramps with the pre-charge, so it
* stays reverse-biased until then.
.param vconv=0
Vconv conv 0 PWL(0 0 {tramp_pre} {vconv})
Dconv conv vhold converter_diode
.model converter_diode d is=1e-15 n=0.05 xti=0 eg=0.01

.control
set num_threads=1

* RUN 1: THRESHOLD, CELL DARK, HOLD RAMPED TO 2.2 V AND HELD
alterparam tlight=1
alterparam vpre=2.2
alterparam tramp_pre=220u
alterparam trelease=1
reset
* The run ends 2 us after DET has risen, since nothing later is measured
stop when v(xdut.det) > 1
tran 20n 230u uic
let halt_s = time[length(time) - 1]
if halt_s < 229u
  delete all
  let stop_s = halt_s + 2u
  set stop_at = "$&stop_s"
  stop when time > $stop_at
  resume
end
delete all
echo "latch at start, threshold run:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
* Below about 1 V of hold DET can drift up to half the hold while BOR keeps the latch clear, so
* the threshold is read at the last DET rise, the one that halted the run.
let det_rel = v(xdut.det) - 0.5 * v(vhold)
let threshold_v = -1
meas tran threshold_v find v(vhold) when det_rel=0 rise=last
if threshold_v < 0
  echo "threshold run: DET never rose"
  quit 1
end
let precharge = threshold_v - 0.1
set precharge_v = "$&precharge"
let converter = threshold_v - 0.25
set converter_v = "$&converter"
echo "vth_v = $&threshold_v"
destroy all

* RUN 2: HOLD 100 MV BELOW THE THRESHOLD, RELEASED, THEN LIGHT
alterparam tlight=35u
alterparam vpre=$precharge_v
alterparam vconv=$converter_v
alterparam tramp_pre=20u
alterparam trelease=30u
reset

* Nothing is measured after the late window, so the run halts once EN is up after the light and
* then ends 2 us past EN + 200 us. EN above 1 V has passed half the hold at any threshold below 2 V.
stop when time > 35u when v(en) > 1
tran 20n 330u uic
let halt_s = time[length(time) - 1]
if halt_s < 329u
  delete all
  let stop_s = halt_s + 202u
  set stop_at = "$&stop_s"
  stop when time > $stop_at
  resume
end
delete all
echo "latch at start, hand-off run:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]

let en_rel = v(en) - 0.5 * v(vhold)
let icell = (v(xcell.open) - v(vin)) / 200
meas tran en_peak max en_rel
let handoff = 0
if en_peak > 0.1
  meas tran enable_s when en_rel=0 rise=1
  let enable_us = (enable_s - 35u) * 1e6
  echo "enable_us = $&enable_us"
  let window_end = enable_s + 20u
  if window_end < 329u
    set from_s = "$&enable_s"
    set to_s = "$&window_end"
    meas tran iin_off avg icell from=$from_s to=$to_s
    let iin_off_na = iin_off * 1e9
    echo "iin_off_na = $&iin_off_na"
    meas tran gate_at_en find v(xdut.xhandoff.g) at=$from_s
    echo "gate_at_en_v = $&gate_at_en"

*   leakage that stays: the last 10 us of 200 us after EN
    let late_from = enable_s + 190u
    let late_to = enable_s + 200u
    if late_to < 329u
      set late_from_s = "$&late_from"
      set late_to_s = "$&late_to"
      meas tran iin_late avg icell from=$late_from_s to=$late_to_s
      let iin_late_na = iin_late * 1e9
      echo "iin_late_na = $&iin_late_na"
      meas tran hold_late find v(vhold) at=$late_to_s
      echo "hold_late_v = $&hold_late"
    end

*   the run ends 20 us after EN: EN is still high, VSW is too low for the pump's open-circuit level
*   (5 VSW) to reach the hold, and the hold no longer rises
    meas tran hold_at_en find v(vhold) at=$from_s
    meas tran en_end find v(en) at=$to_s
    meas tran hold_end find v(vhold) at=$to_s
    meas tran vsw_end find v(xdut.vsw) at=$to_s
    echo "vsw_end_v = $&vsw_end"
    if en_end > 0.8 * hold_end
      if 5 * vsw_end < hold_end
        if hold_end < hold_at_en
          let handoff = 1
        end
      end
    end
  end
end
echo "handoff = $&handoff"
.endc
.end
