esscoldstart terminal-pair stress at the highest cell voltage
.include ../spice/esscoldstart.sp
.include solar_cell.inc

.param tprecharge=20u ttest=60u

* CELL AND TOP
Xcell vin 0 solar_cell tlight=1u tramp=10u
Xdut vin vhold test en 0 esscoldstart
Cen en 0 1p

* TEST at its lowest valid high level, 1.2 V, through 1 kohm with 100 ns edges
Vtest testsrc 0 PWL(0 0 0.5u 0 0.6u 1.2 {ttest} 1.2 {ttest+0.1u} 0)
Rtest testsrc test 1k

* HOLD PRE-CHARGE
* run 1 leaves the switch open: the pump lifts an empty hold on its own
* run 2 charges the hold to 4.0 V through 1 kohm and lets go at tprecharge
.param vpre=0 closed=0
Vpre pre 0 PWL(0 0 10u {vpre})
Spre vhold pre release 0 hold_switch
Vrelease release 0 PWL(0 {closed} {tprecharge} {closed} {tprecharge+0.1u} 0)
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e13

.control
set num_threads=1
set filetype=binary

* RUN 1: EMPTY HOLD, TEST HIGH THROUGHOUT
alterparam ttest=1
reset
tran 10n 120u uic
echo "latch at start, empty hold:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
meas tran empty_vhold_end find v(vhold) at=119u
linearize
write stress_empty.raw
destroy all

* RUN 2: HOLD AT 4.0 V, TEST RELEASED AT 60 US
alterparam ttest=60u
alterparam vpre=4.0
alterparam closed=1
reset
tran 10n 100u uic
echo "latch at start, full hold:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
meas tran full_vhold_release find v(vhold) at=59u
meas tran full_en_end find v(en) at=99u
linearize
write stress_full.raw
.endc
.end
