model coldstart: the whole circuit from the all-dark state with an empty hold, to about 20 us after EN
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* tstop is set by the model testbench from the model's own start-up time
.param tstop=400u

* CELL, TOP AND LOADS
* TEST is left open. The load draws iload above 0.1 V and falls linearly to zero at an empty hold.
Xcell vin 0 solar_cell tlight=1u tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Bload vhold 0 I = {iload} * min(1, max(0, v(vhold) / 0.1))

.tran 10n {tstop} uic

.control
set num_threads=1
option klu
save v(vin) v(vhold) v(en) v(xdut.vsw) v(xdut.vpump) v(xdut.xhandoff.q) v(xdut.xhandoff.qb)
run
echo "latch at start:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]
write coldstart.raw v(vin) v(vhold) v(en) v(xdut.vsw) v(xdut.vpump)
.endc
.end
