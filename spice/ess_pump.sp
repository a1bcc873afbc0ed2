.subckt ess_pump VIN PHI1 PHI2 OUT1 OUT2 OUT3 VOUT VSS
* Each stage adds VIN. Odd stages have their A caps on PHI1, even stages on PHI2, so a stage's
* high node always delivers straight into the next stage's low node.
* The well junctions are not drawn devices: ess_pump_wells holds them one level up, on the
* stage outputs that this cell brings out. VSS is the substrate under the wells and plates.
Xstage1 VIN OUT1 PHI1 PHI2 ess_pump_stage
Xstage2 OUT1 OUT2 PHI2 PHI1 ess_pump_stage
Xstage3 OUT2 OUT3 PHI1 PHI2 ess_pump_stage
Xstage4 OUT3 VOUT PHI2 PHI1 ess_pump_last
.ends ess_pump

.subckt ess_pump_stage IN OUT PHIA PHIB
* SWITCHES
* Bodies on the static terminals: the NMOS p-well on IN and the PMOS n-well on OUT.
* Sized at ss 0 C, VGS = VIN = 0.6 V: NMOS gm/ID 21, 1.4 uA/um; PMOS gm/ID 11.5, 1.5 uA/um.
XMNA A B IN IN sky130_fd_pr__nfet_01v8_lvt W=80 L=0.35 AD=23.2 AS=23.2 PD=160.6 PS=160.6
XMNB B A IN IN sky130_fd_pr__nfet_01v8_lvt W=80 L=0.35 AD=23.2 AS=23.2 PD=160.6 PS=160.6
XMPA A B OUT OUT sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 AD=13.9 AS=13.9 PD=96.6 PS=96.6
XMPB B A OUT OUT sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 AD=13.9 AS=13.9 PD=96.6 PS=96.6

* FLYING CAPS
* 8 units of 30 x 30 um each, about 14.4 pF, placed common-centroid with the other branch
XCA1 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA2 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA3 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA4 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA5 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA6 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA7 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA8 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB1 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB2 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB3 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB4 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB5 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB6 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB7 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB8 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends ess_pump_stage

.subckt ess_pump_last IN OUT PHIA PHIB
* SWITCHES
XMNA A B IN IN sky130_fd_pr__nfet_01v8_lvt W=80 L=0.35 AD=23.2 AS=23.2 PD=160.6 PS=160.6
XMNB B A IN IN sky130_fd_pr__nfet_01v8_lvt W=80 L=0.35 AD=23.2 AS=23.2 PD=160.6 PS=160.6
* In the non-overlap gap both flying nodes are low and both PMOS are on. Here their drains
* are the hold, so each gap drains it back into the flying nodes; 12 um keeps that loss small
* and still delivers 4.55 of 4.74 uA at ss 0 C.
XMPA A B OUT OUT sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 AD=3.48 AS=3.48 PD=24.6 PS=24.6
XMPB B A OUT OUT sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 AD=3.48 AS=3.48 PD=24.6 PS=24.6

* FLYING CAPS
XCA1 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA2 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA3 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA4 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA5 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA6 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA7 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCA8 A PHIA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB1 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB2 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB3 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB4 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB5 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB6 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB7 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB8 B PHIB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends ess_pump_last
