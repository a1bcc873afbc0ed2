model reference: net hold current settled at one hold level, hand-off held off by TEST
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* vref and tstop are set by the model testbench
.param vref=1.5
.param tstop=95u

* CELL, TOP AND TEST
Xcell vin 0 solar_cell tlight=1u tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Vtest testsrc 0 PWL(0 0 0.5u 0 0.7u 1.2)
Rtest testsrc test 1k

* HOLD
* Ramped to vref once the clocks run, then held through 100 ohm, as in the pump testbench
Vhold holdsrc 0 PWL(0 0 20u 0 40u {vref})
Rhold holdsrc vhold 100

.tran 10n {tstop} 0 uic

.control
set num_threads=1
option klu
save i(Vhold) v(xdut.phi1) v(xdut.xhandoff.q) v(xdut.xhandoff.qb) v(en)
run
echo "latch at start:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
write reference.raw i(Vhold) v(xdut.phi1)
.endc
.end
