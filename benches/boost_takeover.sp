boost takeover: whole circuit from 100 mV below the threshold, then a converter stand-in that EN starts
.include ../spice/esscoldstart.sp
.include solar_cell.inc

* set by the boost testbench
.param vpre=1.5
.param ictrl=2u
.param tstop=400u
.param lconv=22u
.param ton=100n
.param fsw=100k
.param vrect=0.5
.param cin=10n
.param qg=2p
.param tstart=6u

* CELL, TOP AND LOADS
* TEST is left open, and LOWTH too unless the testbench adds its tie for the lower threshold
Xcell vin 0 solar_cell tlight=35u tramp=10u
Xdut vin vhold test lowth en 0 esscoldstart
Cen en 0 1p
Iload vhold 0 {iload}

* HOLD PRE-CHARGE THROUGH 1 KOHM
Vpre pre 0 PWL(0 0 20u {vpre})
Spre vhold pre release 0 hold_switch
Vrelease release 0 PWL(0 1 30u 1 30.1u 0)
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e13

* CONVERTER STAND-IN
* Input capacitor on the cell node, inductor to the switch node, switch to VSS, and a rectifier of
* a fixed drop and a steep diode into the hold. ON follows EN and gates the controller's current.
* The clock runs from the start, so that every edge is a breakpoint, and GATE passes it from the
* first edge at least tstart after EN.
Cin vin 0 {cin}
Lconv vin lx {lconv}
Sconv lx 0 drive 0 converter_switch
Vrect lx ra {vrect}
Drect ra vhold rectifier
Benrel enrel 0 V = v(en) - 0.5 * v(vhold)
Bon on 0 V = max(0, min(1, (v(enrel) - 0.1) / 0.1))
Vclk clk 0 PULSE(0 1 0 1n 1n {ton - 1n} {1 / fsw})
Vgate gate 0 0
Bdrive drive 0 V = v(clk) * v(gate) * v(on)
Vstart start 0 {tstart}
Bctrl vhold 0 I = {ictrl} * v(on)
Bgate vhold 0 I = {qg / ton} * v(drive)
.model converter_switch sw vt=0.5 vh=0 ron=0.1 roff=1e10
.model rectifier d is=1e-9 n=0.05

.tran 20n {tstop} uic

.control
set num_threads=1
option klu
save v(vhold) v(en) v(enrel) v(clk) v(drive) v(vin) v(lx) i(lconv) v(xdut.xhandoff.q) v(xdut.xhandoff.qb)
stop when v(enrel) > 0.2
run
echo "latch at start:"
print v(xdut.xhandoff.q)[0] v(xdut.xhandoff.qb)[0] v(en)[0]

* CLOCK GATE
* The run pauses once EN is clearly up, opens the gate half a period before the first clock edge
* at least tstart later, and ends six periods after that edge. Altering a running source's edges
* would lose their breakpoints, so the clock itself is never altered.
let pulse = @vclk[pulse]
let period = pulse[6]
let now = time[length(time) - 1]
let first = pulse[2] + ceil((now + @vstart[dc] - pulse[2]) / period) * period
let opening = first - 0.5 * period
let last = first + 6 * period
echo "clock_start_s = $&first"
delete all
stop when time > $&opening
resume
alter vgate dc = 1
delete all
stop when time > $&last
resume
write boost.raw v(vhold) v(en) v(drive) v(vin) i(lconv)
.endc
.end
