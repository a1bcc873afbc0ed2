oscillator: ess_osc driving ess_pump, lit by a slow ramp from dark
.include solar_cell.inc
.include ../spice/ess_pump_wells.sp

* SUPPLY
Xcell vin 0 solar_cell tlight=1u tramp=100u
XCsw1 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw2 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw3 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw4 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw5 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw6 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw7 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw8 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw9 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw10 vin 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
Vcore vin vdd 0
Vdrv vin vdrv 0

* DEVICE UNDER TEST
Xosc vdd vdrv phi1 phi2 0 ess_osc

* LOAD
* The pump into the hold, which a source ramps to vhold along with VIN
Xpump vin phi1 phi2 out1 out2 out3 vout 0 ess_pump
Xwells vin out1 out2 out3 vout 0 ess_pump_wells
Vhold holdsrc 0 PWL(0 0 1u 0 101u {vhold})
XRhold holdsrc vout sky130_fd_pr__res_generic_po W=1 L=2
CwPHI1 phi1 0 100f
CwPHI2 phi2 0 100f

.control
set num_threads=1
save v(vin) v(phi1) v(phi2) v(xcell.open) i(Vcore) i(Vdrv) v(xosc.nbias) v(xosc.start)
tran 4n 132u 0 uic

* START STATE
let start_phi1 = v(phi1)[0]
let start_phi2 = v(phi2)[0]
let start_nbias = v(xosc.nbias)[0]
let start_start = v(xosc.start)[0]
echo "start: phi1 $&start_phi1 phi2 $&start_phi2 nbias $&start_nbias start $&start_start"

* LEVELS
* from the cell's open-circuit voltage at the end of the run
let vcell = vecmax(v(xcell.open))
let vlow = 0.1 * vcell
let vmid = 0.5 * vcell
let vhigh = 0.9 * vcell
let vlit = 0.95 * vcell

* START-UP
* From VIN crossing 95 % of the open-circuit voltage to the first PHI2 rise through 90 % that
* follows a PHI1 rise through 90 %. A clock that is already running counts up to about one
* period, so the figure is never negative.
meas tran tlit when v(vin)=$&vlit rise=1
meas tran tphi1 when v(phi1)=$&vhigh rise=1 from=$&tlit
meas tran tpair when v(phi2)=$&vhigh rise=1 from=$&tphi1

* STEADY STATE
* eight whole periods from 118 us
meas tran tbegin when v(phi1)=$&vmid rise=1 td=118u
meas tran tend when v(phi1)=$&vmid rise=9 td=118u
meas tran icore avg i(Vcore) from=$&tbegin to=$&tend
meas tran idrv avg i(Vdrv) from=$&tbegin to=$&tend

* FIGURES
let period = (tend - tbegin) / 8
let f_mhz = 1e-6 / period
let icore_ua = icore * 1e6
let idrv_ua = idrv * 1e6
let start_us = (tpair - tlit) * 1e6
print icore_ua start_us f_mhz idrv_ua
.endc
.end
