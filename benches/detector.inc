.include solar_cell.inc

* hold waveform, latch start state and tap start charge for each run
.param h0=0 h1=2.0 h2=0.5 h3=2.0 t1=1m t2=2m t3=3m
.param qset=0 tapb0=0 tapl0=0 tapd0=0 ileak=0 up0=0 pb0=0 tmark=1 tmarkstart=1

* STEP CONTROL
* A Schmitt output carries a few femtocoulombs, under the default charge tolerance, so the
* step control did not see it switch. At ff a 1 us step over the lower Schmitt's edge let the
* solver land on the set state of the latch with DET low. The tighter tolerance makes every node count.
.option chgtol=1e-16

* SUPPLIES
Xcell vin 0 solar_cell tlight=1u tramp=10u
Vhold hsrc 0 PWL(0 {h0} {t1} {h1} {t2} {h2} {t3} {h3})
Rhold hsrc vh 100

* DEVICE UNDER TEST
Xdet vh lowth det bor 0 ess_det
Xho vh vin vsw vh det bor test en 0 ess_handoff

* LOADS
* Stand-in for the oscillator and pump: about 20 uA at 0.6 V and the VSW decoupling. The real
* load is in the whole-circuit testbench.
Xrload vsw 0 0 sky130_fd_pr__res_high_po W=0.35 L=33
XCvsw1 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=67 L=67 MF=1
XCvsw2 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=67 L=67 MF=1
XCen en 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
CwDET det 0 10f
CwBOR bor 0 10f
CwTEST test 0 20f
CwLOWTH lowth 0 20f
* tap leak for the recovery run
Ileakb xdet.tapb 0 {ileak}
Ileakl xdet.tapl 0 {ileak}
Ileakd xdet.tapd 0 {ileak}
* Step marks only, driving nothing. Each corner is a breakpoint, so from tmark on the 500 ms run
* steps about as finely as the first run while the hold ramps through the trip.
Vmark mark 0 PULSE(0 1 {tmark} 1u 1u 1u 4u)
* The same for the first 3 ms of the recovery run, while BOR releases: a 100 us step over that
* edge let the solver land on the set state of the latch.
Vmarkstart markstart 0 PULSE(0 1 {tmarkstart} 1u 1u 1u 20u 150)

* START STATE
* Zero for the ramps. The later runs start the detector settled with DET low and BOR released
* (up0 is the hold level, pb0 the bias node) and the latch set or clear (qset).
.ic v(vh)={h0} v(xdet.tapb)={tapb0} v(xdet.tapl)={tapl0} v(xdet.tapd)={tapd0}
.ic v(xdet.ntap1)={0.8*h0} v(xdet.ntap4)={0.2*h0}
.ic v(xdet.nsub1)={tapb0-0.04*h0} v(xdet.nsub2)={tapb0-0.08*h0} v(xdet.nsub4)={tapd0+0.04*h0}
.ic v(xdet.pb)={pb0} v(xdet.xd)={up0} v(xdet.zd)=0 v(det)=0 v(xdet.hd)={up0}
.ic v(xdet.xl)={up0} v(xdet.zl)=0 v(xdet.hl)={up0} v(xdet.dn)={up0}
.ic v(xdet.lb)={up0} v(xdet.lt)=0
.ic v(xdet.xb)=0 v(xdet.zb)={up0} v(xdet.bb)=0 v(bor)={up0} v(xdet.hb)={up0}
.ic v(xdet.ba)={up0} v(xdet.bgb)=0 v(xdet.bg)={up0}
.ic v(xho.pb)={pb0} v(xho.xt)={up0} v(xho.clrt)=0 v(xho.clrb)=0
.ic v(xho.q)={qset} v(xho.q1)={qset} v(xho.q2)={qset} v(xho.qb)=0
.ic v(xho.qd)=0 v(xho.ed)={qset} v(xho.eb)=0 v(en)={qset}

