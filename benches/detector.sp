detector and hand-off: hold ramps, forced-set start and tap recovery
.include detector.inc
.csparam mismatch_on={MC_MM_SWITCH}

.control
set num_threads=1
option klu
save v(vh) v(det) v(bor) v(en) v(vin) v(xho.g) v(xho.q) v(xho.qb) i(Vhold) v(xdet.tapb) v(xdet.tapl) v(xdet.tapd)

* RAMPS
tran 1u 3m uic
let ramp_q0 = v(xho.q)[0]
let ramp_qb0 = v(xho.qb)[0]
let ramp_en0 = v(en)[0]
echo "ramp start: q $&ramp_q0 qb $&ramp_qb0 en $&ramp_en0"
let ramp_vth = 0
let ramp_drise = 0
let ramp_dfall = 0
let ramp_bor = 0
let ramp_ifall = 0
let ramp_t1v = 0
let ramp_gvss = 0
let ramp_rise2 = 0
meas tran ramp_vth find v(vh) when v(en)=0.7 rise=1 from=0 to=1m
meas tran ramp_drise find v(vh) when v(det)=0.7 rise=1 from=0 to=1m
meas tran ramp_dfall find v(vh) when v(det)=0.7 fall=1 from=1m to=2m
meas tran ramp_bor find v(vh) when v(bor)=0.5 rise=1 from=0 to=1m
meas tran ramp_ifall when v(en)=0.5 fall=1 from=1m to=2m
meas tran ramp_t1v when v(vh)=1.0 fall=1 from=1m to=2m
meas tran ramp_gvss when v(xho.g)=0.03 fall=1 from=1m to=2m
meas tran ramp_rise2 when v(en)=0.7 rise=1 from=2m to=3m
let ramp_ihold = -i(Vhold)
meas tran ramp_iavg avg ramp_ihold from=0 to=1m
let vth_rise_v = ramp_vth
let hyst_mv = 1000*(ramp_drise - ramp_dfall)
if ramp_drise = 0 or ramp_dfall = 0
  let hyst_mv = 0
end
let idet_na = 1e9*ramp_iavg
let bor_v = ramp_bor
let rearm = 0
if ramp_ifall > 0 and ramp_ifall < ramp_t1v and ramp_gvss > ramp_ifall and ramp_gvss < 2m and ramp_rise2 > 0
  let rearm = 1
end
print vth_rise_v
print hyst_mv
print idet_na
print bor_v
print rearm
destroy all

* MISMATCH SAMPLES
* Only the ramp figures have rows over mismatch, so a sample ends after the ramps.
if mismatch_on > 0.5
  quit
end

* FORCED SET
* The latch starts set with the hold at the nominal BOR level, then the hold falls.
alterparam h0=1.1
alterparam h1=1.1
alterparam h2=0.5
alterparam h3=0.5
alterparam t1=0.1m
alterparam t2=1.1m
alterparam t3=1.2m
alterparam qset=1.1
alterparam up0=1.1
alterparam pb0=0.2
alterparam tapb0=0.66
alterparam tapl0=0.528
alterparam tapd0=0.44
reset
tran 1u 1m uic
let set_q0 = v(xho.q)[0]
let set_qb0 = v(xho.qb)[0]
let set_en0 = v(en)[0]
echo "forced start: q $&set_q0 qb $&set_qb0 en $&set_en0"
let set_ifall = 0
let set_t1v = 0
meas tran set_ifall when v(en)=0.55 fall=1
meas tran set_t1v when v(vh)=1.0 fall=1
meas tran set_gate find v(xho.g) at=set_t1v
meas tran set_vin find v(vin) at=set_t1v
let forced_clear = 0
if set_ifall > 0 and set_ifall < set_t1v and set_gate < 0.03 and set_vin > 0.5
  let forced_clear = 1
end
print forced_clear
destroy all

* TAP RECOVERY
* The taps start 0.4 V below their ratio with 10 fA drawn from each; the error is read after 500 ms.
* The hold then ramps on at the slope of the first run, so the threshold can be compared.
alterparam h0=1.5
alterparam h1=1.5
alterparam h2=2.0
alterparam h3=2.0
alterparam t1=500m
alterparam t2=500.25m
alterparam t3=500.3m
alterparam qset=0
alterparam up0=1.5
alterparam pb0=0.6
alterparam tapb0=0.5
alterparam tapl0=0.32
alterparam tapd0=0.2
alterparam ileak=10f
alterparam tmark=500m
alterparam tmarkstart=0
reset
* Steps up to 1 ms while the hold is flat: the marks bound them while BOR releases and from 500 ms on.
tran 100u 500.3m 0 1m uic
let tap_q0 = v(xho.q)[0]
let tap_qb0 = v(xho.qb)[0]
let tap_en0 = v(en)[0]
echo "recovery start: q $&tap_q0 qb $&tap_qb0 en $&tap_en0"
meas tran tap_b find v(xdet.tapb) at=500m
meas tran tap_l find v(xdet.tapl) at=500m
meas tran tap_d find v(xdet.tapd) at=500m
meas tran tap_h find v(vh) at=500m
let tap_error_b = abs(tap_b - 0.6*tap_h)
let tap_error_l = abs(tap_l - 0.48*tap_h)
let tap_error_d = abs(tap_d - 0.4*tap_h)
compose tap_errors values $&tap_error_b $&tap_error_l $&tap_error_d
let tap_error_mv = 1000*vecmax(tap_errors)
print tap_error_mv

* no default here: a missing trip must void the run
meas tran tap_vth find v(vh) when v(en)=0.7 rise=1 from=500m
let vth_after_recovery_v = tap_vth
print vth_after_recovery_v
.endc
.end
