.include ess_pump_wells.sp

.subckt esscoldstart VIN VHOLD TEST LOWTH EN VSS
* HAND-OFF AND VIN SWITCH
Xhandoff VHOLD VIN VSW VPUMP DET BOR TEST EN VSS ess_handoff

* VIN DOMAIN
Xosc VSW VSW PHI1 PHI2 VSS ess_osc
Xpump VSW PHI1 PHI2 OUT1 OUT2 OUT3 VPUMP VSS ess_pump
Xwells VSW OUT1 OUT2 OUT3 VPUMP VSS ess_pump_wells
* VSW decoupling, 10 units of 30 x 30 um (about 18 pF): one clock edge draws about 7 pC at the delivery point
XCsw1 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw2 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw3 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw4 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw5 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw6 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw7 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw8 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw9 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw10 VSW VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* HOLD DOMAIN
Xdet VHOLD LOWTH DET BOR VSS ess_det
* hold capacitor, 100 x 100 um units: 10 x 20 pF
XChold1 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold2 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold3 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold4 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold5 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold6 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold7 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold8 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold9 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold10 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1

* WIRE LOADS
* top-level routes; the hold and VSW capacitors have their bottom plates on VSS
CwVSW VSW VSS 150f
CwVHOLD VHOLD VSS 200f
CwVPUMP VPUMP VSS 50f
CwPHI1 PHI1 VSS 100f
CwPHI2 PHI2 VSS 100f
CwDET DET VSS 10f
CwBOR BOR VSS 10f
.ends esscoldstart
