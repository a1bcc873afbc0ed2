pump: delivery into the hold held at vhold, hand-off held off by TEST
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* CELL, TOP AND TEST
Xcell vin 0 solar_cell tlight=1u tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Vtest testsrc 0 PWL(0 0 0.5u 0 0.7u 1.2)
Rtest testsrc test 1k

* HOLD
* Ramped to vhold once the clocks run, then held through 100 ohm
Vhold holdsrc 0 PWL(0 0 20u 0 40u {vhold})
Rhold holdsrc vhold 100

.control
set num_threads=1
option klu
save i(Vhold) v(vhold) v(xdut.vsw) v(xdut.phi1) v(xdut.xhandoff.q) v(xdut.xhandoff.qb) v(en)
save v(xdut.out1) v(xdut.out2) v(xdut.out3)
save v(xdut.vpump)
foreach k 1 2 3 4
  save v(xdut.xpump.xstage{$k}.a) v(xdut.xpump.xstage{$k}.b)
  save v(xdut.xpump.xstage{$k}_a) v(xdut.xpump.xstage{$k}_b)
end

* The run halts at a PHI1 edge after 90 us to find the period, then ends 1 us past the delivery
* window, since nothing later is measured. A halt on time alone would change the steps that follow.
stop when v(xdut.phi1) > 0.2 when time > 90u
tran 10n 240u 0 uic
if time[length(time) - 1] < 239u
  delete all
  let phi_mid = 0.5 * vecmax(v(xdut.vsw))
  meas tran early_periods trig v(xdut.phi1) val=$&phi_mid rise=1 td=70u targ v(xdut.phi1) val=$&phi_mid rise=11 td=70u
  meas tran early_begin when v(xdut.phi1)=$&phi_mid rise=1 td=70u
  let stop_s = early_begin + 10 * early_periods + 1u
  set stop_at = "$&stop_s"
  stop when time > $stop_at
  resume
end
delete all

echo "latch at start:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]

* CLOCK PERIOD
* from ten PHI1 rises, 30 us after the hold reached vhold
let phi_mid = 0.5 * vecmax(v(xdut.vsw))
let ten_periods = -1
let t_begin = -1
meas tran ten_periods trig v(xdut.phi1) val=$&phi_mid rise=1 td=70u targ v(xdut.phi1) val=$&phi_mid rise=11 td=70u
meas tran t_begin when v(xdut.phi1)=$&phi_mid rise=1 td=70u
if ten_periods <= 0
  echo "no clock after 70 us"
  quit 1
end
let period = ten_periods / 10
let f_mhz = 1e-6 / period
let t_end = t_begin + 100 * period
if t_end > 239u
  echo "clock too slow for 100 periods"
  quit 1
end
set from_s = "$&t_begin"
set to_s = "$&t_end"

* DELIVERY
let hold_current = -1
meas tran hold_current avg i(Vhold) from=$from_s to=$to_s
let iout_ua = hold_current * 1e6

* DISCONNECT DROP
let pump_over_hold = v(xdut.vpump) - v(vhold)
let disconnect_drop = -1
meas tran disconnect_drop avg pump_over_hold from=$from_s to=$to_s
let drop_mv = disconnect_drop * 1e3

* FORWARD BODY BIAS
* Peak over the window of every MOS junction to its well (NMOS wells on the stage input, PMOS
* wells on the stage output) and of each p-well to its deep n-well. An extracted pump names its
* inner nets xstage1_a where the schematic has xstage1.a, so both are saved and the one that
* exists is used. An extraction that cannot tell a stage's two flying nodes apart leaves them
* unnamed; the forward bias is then not printed, so its row has no figure, while the delivery is.
set extracted = "$?&v(xdut.xpump.xstage1_a)"
if $extracted
  set flying = "$?&v(xdut.xpump.xstage1_a)$?&v(xdut.xpump.xstage1_b)$?&v(xdut.xpump.xstage2_a)$?&v(xdut.xpump.xstage2_b)$?&v(xdut.xpump.xstage3_a)$?&v(xdut.xpump.xstage3_b)$?&v(xdut.xpump.xstage4_a)$?&v(xdut.xpump.xstage4_b)"
else
  set flying = "$?&v(xdut.xpump.xstage1.a)$?&v(xdut.xpump.xstage1.b)$?&v(xdut.xpump.xstage2.a)$?&v(xdut.xpump.xstage2.b)$?&v(xdut.xpump.xstage3.a)$?&v(xdut.xpump.xstage3.b)$?&v(xdut.xpump.xstage4.a)$?&v(xdut.xpump.xstage4.b)"
end
set all_flying = 0
if $flying = 11111111
  set all_flying = 1
end
let fwd_mv = -1000
foreach k 1 2 3 4
  if $k = 1
    let stage_in = v(xdut.vsw)
    let stage_out = v(xdut.out1)
  end
  if $k = 2
    let stage_in = v(xdut.out1)
    let stage_out = v(xdut.out2)
  end
  if $k = 3
    let stage_in = v(xdut.out2)
    let stage_out = v(xdut.out3)
  end
  if $k = 4
    let stage_in = v(xdut.out3)
    let stage_out = v(xdut.vpump)
  end
  let junction_w = stage_in - stage_out
  let peak_w = -1
  meas tran peak_w max junction_w from=$from_s to=$to_s
  let fwd_mv = max(fwd_mv, 1000 * peak_w)
  foreach side a b
    if $all_flying
      if $extracted
        let node = v(xdut.xpump.xstage{$k}_{$side})
      else
        let node = v(xdut.xpump.xstage{$k}.{$side})
      end
      let junction_n = stage_in - node
      let junction_p = node - stage_out
      let peak_n = -1
      let peak_p = -1
      meas tran peak_n max junction_n from=$from_s to=$to_s
      meas tran peak_p max junction_p from=$from_s to=$to_s
      let fwd_mv = max(fwd_mv, 1000 * max(peak_n, peak_p))
    end
  end
end

echo "f_mhz = $&f_mhz"
echo "iout_ua = $&iout_ua"
echo "drop_mv = $&drop_mv"
if $all_flying
  echo "fwd_mv = $&fwd_mv"
else
  echo "forward bias not measured: flying nodes found, stage 1a to 4b: $flying"
end

.endc
.end
