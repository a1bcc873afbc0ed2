clocks: non-overlap gaps and edges of the phases into the pump at the delivery point
.include solar_cell.inc
.include ../spice/ess_pump_wells.sp

* SUPPLY
* the cell straight on VDD and VDRV, with the VSW decoupling of the top level
Xcell vin 0 solar_cell tlight=1u tramp=1u
XCsw1 vin 0 sky130_fd_pr__cap_mim_m3_1 W=67 L=67 MF=1
XCsw2 vin 0 sky130_fd_pr__cap_mim_m3_1 W=67 L=67 MF=1

* DEVICE UNDER TEST AND LOAD
Xosc vin vin phi1 phi2 0 ess_osc
Xpump vin phi1 phi2 out1 out2 out3 vout 0 ess_pump
Xwells vin out1 out2 out3 vout 0 ess_pump_wells
* The cell and the hold come up within 1 us. The window still opens at 24 us, because at ss the
* pump takes up to 20 us to fill its flying caps and until then the gap reads up to 45 % high.
Vhold holdsrc 0 PWL(0 0 1u 0 2u {vhold})
XRhold holdsrc vout sky130_fd_pr__res_generic_po W=1 L=2
CwPHI1 phi1 0 100f
CwPHI2 phi2 0 100f

.control
set num_threads=1
option klu
save v(vin) v(phi1) v(phi2) v(xcell.open)
tran 2n 30u 0 uic
let start_phi1 = v(phi1)[0]
let start_phi2 = v(phi2)[0]
echo "start: phi1 $&start_phi1 phi2 $&start_phi2"

* LEVELS
let vcell = vecmax(v(xcell.open))
let vlow = 0.1 * vcell
let vmid = 0.5 * vcell
let vhigh = 0.9 * vcell

* PERIOD
meas tran tbegin when v(phi1)=$&vmid rise=1 td=24u
meas tran tend when v(phi1)=$&vmid rise=3 td=24u
let period = (tend - tbegin) / 2

* EDGES
* Each 10 % crossing is searched from a quarter period before the 50 % crossing, because a
* phase that is low is kicked above 10 % through the pump when the other phase rises.
let quarter = period / 4
let search1 = tbegin - quarter
meas tran rise1a when v(phi1)=$&vlow rise=1 from=$&search1
meas tran rise1b when v(phi1)=$&vhigh rise=1 from=$&rise1a
meas tran fall1a when v(phi1)=$&vhigh fall=1 from=$&rise1b
meas tran fall1b when v(phi1)=$&vlow fall=1 from=$&fall1a
meas tran mid2 when v(phi2)=$&vmid rise=1 from=$&tbegin
let search2 = mid2 - quarter
meas tran rise2a when v(phi2)=$&vlow rise=1 from=$&search2
meas tran rise2b when v(phi2)=$&vhigh rise=1 from=$&rise2a
meas tran fall2a when v(phi2)=$&vhigh fall=1 from=$&rise2b
meas tran fall2b when v(phi2)=$&vlow fall=1 from=$&fall2a

* GAPS
* From one phase falling through 10 % to the other rising through 10 %. The rise is searched
* from the start of the fall, so an overlap shows as a negative gap.
meas tran next2 when v(phi2)=$&vlow rise=1 from=$&fall1a
meas tran next1 when v(phi1)=$&vlow rise=1 from=$&fall2a

* FIGURES
let gap12 = next2 - fall1b
let gap21 = next1 - fall2b
compose gaps values $&gap12 $&gap21
let gap_ns = 1e9 * vecmin(gaps)
let rise1 = rise1b - rise1a
let fall1 = fall1b - fall1a
let rise2 = rise2b - rise2a
let fall2 = fall2b - fall2a
compose edges values $&rise1 $&fall1 $&rise2 $&fall2
let edge_pct = 100 * vecmax(edges) / (period / 2)
let edge_min_pct = 100 * vecmin(edges) / (period / 2)
let f_mhz = 1e-6 / period
print gap_ns edge_pct edge_min_pct f_mhz
.endc
.end
