model detector: hold-rail current and trips over a slow hold ramp up and down, EN delay on a fast ramp, one hold capacitor unit
.include solar_cell.inc

* SUPPLIES
Xcell vin 0 solar_cell tlight=1u tramp=10u
* slow ramps for the trips and currents, then one at about the cold start's slope for EN's delay
Vhold hsrc 0 PWL(0 0 1m 2.0 2m 0.5 2.1m 0.5 2.1375m 2.0)
Rhold hsrc vh 100

* DEVICE UNDER TEST
Xdet vh lowth det bor 0 ess_det
Xho vh vin vsw vh det bor test en 0 ess_handoff

* LOADS
* Stand-in for the oscillator and pump on VSW, as in the detector testbench
Xrload vsw 0 0 sky130_fd_pr__res_high_po W=0.35 L=33
XCvsw1 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=67 L=67 MF=1
XCvsw2 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=67 L=67 MF=1
XCen en 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
CwDET det 0 10f
CwBOR bor 0 10f
CwTEST test 0 20f
CwLOWTH lowth 0 20f

* HOLD CAPACITOR UNIT
* One of the ten 100 x 100 um units, ramped apart at the same rate for this corner's capacitance
Vunit unit 0 PWL(0 0 1m 2.0)
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1

.control
set num_threads=1
option klu
save v(vh) v(det) v(bor) v(en) i(Vhold) i(Vunit) v(xho.q) v(xho.qb)
tran 0.1u 2.2m uic
echo "latch at start:"
print v(xho.q)[0] v(xho.qb)[0] v(en)[0]
write detector.raw v(vh) v(det) v(bor) v(en) i(Vhold) i(Vunit)
.endc
.end
