model staircase: net hold current over a staircase of hold levels, hand-off held off by TEST
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* CELL, TOP AND TEST
Xcell vin 0 solar_cell tlight=1u tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Vtest testsrc 0 PWL(0 0 0.5u 0 0.7u 1.2)
Rtest testsrc test 1k

* HOLD STAIRCASE
* 0.3 V until the pump has built up, then 28 us a level. 1.5 V is left out, since the reference run
* settles there. The levels up to 1.35 V lie under the output disconnect's conduction floor at slow, 0 C.
Vhold holdsrc 0 PWL(0 0 0.2u 0.3 60u 0.3
+ 62u 0.7 88u 0.7 90u 1.0 116u 1.0 118u 1.2 144u 1.2 146u 1.35 172u 1.35
+ 174u 1.65 200u 1.65 202u 1.8 228u 1.8 230u 1.95 256u 1.95 258u 2.2 284u 2.2)
Rhold holdsrc vhold 100

.control
set num_threads=1
option klu
save v(holdsrc) i(Vhold) v(xdut.phi1) v(xdut.vsw) v(xdut.xhandoff.q) v(xdut.xhandoff.qb) v(en)
tran 10n 284u 0 uic
echo "latch at start:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
write staircase.raw v(holdsrc) i(Vhold) v(xdut.phi1) v(xdut.vsw) v(en)
.endc
.end
