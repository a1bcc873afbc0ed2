detector and hand-off with LOWTH tied to the hold: lower threshold, its hysteresis and its gap to BOR
.include detector.inc
Vtie vh lowth 0

.control
set num_threads=1
option klu
save v(vh) v(det) v(bor) v(en) v(xho.g) v(xho.q) i(Vhold)

* RAMPS
* the standard testbench's hold waveform: up to 2.0 V, down to 0.5 V and up again
tran 1u 3m uic
let low_q0 = v(xho.q)[0]
let low_en0 = v(en)[0]
echo "ramp start: q $&low_q0 en $&low_en0"
let low_vth = 0
let low_drise = 0
let low_dfall = 0
let low_bor_rise = 0
let low_bor_fall = 0
let low_ifall = 0
let low_t1v = 0
let low_gvss = 0
let low_rise2 = 0
meas tran low_vth find v(vh) when v(en)=0.7 rise=1 from=0 to=1m
meas tran low_drise find v(vh) when v(det)=0.7 rise=1 from=0 to=1m
meas tran low_dfall find v(vh) when v(det)=0.7 fall=1 from=1m to=2m
meas tran low_bor_rise find v(vh) when v(bor)=0.5 rise=1 from=0 to=1m
meas tran low_bor_fall find v(vh) when v(bor)=0.5 fall=1 from=1m to=2m
meas tran low_ifall when v(en)=0.5 fall=1 from=1m to=2m
meas tran low_t1v when v(vh)=1.0 fall=1 from=1m to=2m
meas tran low_gvss when v(xho.g)=0.03 fall=1 from=1m to=2m
meas tran low_rise2 when v(en)=0.7 rise=1 from=2m to=3m
let low_ihold = -i(Vhold)
meas tran low_iavg avg low_ihold from=0 to=1m

* FIGURES
* The gap is taken to the higher of BOR's two levels in this run, so BOR's own hysteresis
* cannot hide a falling threshold that sits too close to it.
let vth_rise_v = low_vth
let hyst_mv = 1000*(low_drise - low_dfall)
let bor_level = low_bor_rise
if low_bor_fall > low_bor_rise
  let bor_level = low_bor_fall
end
let bor_gap_mv = 1000*(low_dfall - bor_level)
if low_drise = 0 or low_dfall = 0 or low_bor_rise = 0 or low_bor_fall = 0
  let hyst_mv = 0
  let bor_gap_mv = 0
end
let idet_na = 1e9*low_iavg
let rearm = 0
if low_ifall > 0 and low_ifall < low_t1v and low_gvss > low_ifall and low_gvss < 2m and low_rise2 > 0
  let rearm = 1
end
print vth_rise_v hyst_mv bor_gap_mv idet_na rearm
print low_bor_rise low_bor_fall
.endc
.end
