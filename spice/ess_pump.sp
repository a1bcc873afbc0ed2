.subckt ess_pump VIN PHI1 PHI2 VOUT VSS
* Each stage adds VIN. Odd stages have their A caps on PHI1, even stages on PHI2, so a stage's
* high node always delivers straight into the next stage's low node.
Xstage1 VIN OUT1 PHI1 PHI2 VSS ess_pump_stage
Xstage2 OUT1 OUT2 PHI2 PHI1 VSS ess_pump_stage
Xstage3 OUT2 OUT3 PHI1 PHI2 VSS ess_pump_stage
Xstage4 OUT3 VOUT PHI2 PHI1 VSS ess_pump_stage
.ends ess_pump

.subckt ess_pump_stage IN OUT PHIA PHIB VSS
* SWITCHES
* Bodies on the static terminals: the NMOS p-well on IN and the PMOS n-well on OUT.
* Sized at ss 0 C, VGS = VIN = 0.6 V: NMOS gm/ID 21, 1.4 uA/um; PMOS gm/ID 11.5, 1.5 uA/um.
XMNA A B IN IN sky130_fd_pr__nfet_01v8_lvt W=80 L=0.35 AD=23.2 AS=23.2 PD=160.6 PS=160.6
XMNB B A IN IN sky130_fd_pr__nfet_01v8_lvt W=80 L=0.35 AD=23.2 AS=23.2 PD=160.6 PS=160.6
XMPA A B OUT OUT sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 AD=13.9 AS=13.9 PD=96.6 PS=96.6
XMPB B A OUT OUT sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 AD=13.9 AS=13.9 PD=96.6 PS=96.6

* WELLS
* Each NMOS sits in its own deep n-well on OUT: p-well 11 x 12 um, deep n-well with its ring
* 17 x 18 um. Both PMOS share one n-well on OUT, 11 x 13.2 um.
* The kit has no n-well to substrate diode, so the ps2dn card stands in for that junction.
DDWA IN OUT ess_pw2dn area=177
DDWB IN OUT ess_pw2dn area=177
XDSA VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=306 perim=70
XDSB VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=306 perim=70
XDSP VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=145 perim=48

* P-WELL TO DEEP N-WELL JUNCTION
* The kit's pw2dn diode can't be simulated forward-biased in ngspice 45, and every start from
* dark forward-biases it: its series resistance scales to picohms, which swamps the solution,
* and its sidewall charge breaks at 0.27 V. This card keeps the kit's bottom-wall parameters
* without the series resistance, and the sidewall (44 um) is counted as area.
.model ess_pw2dn d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cta=0.0016157 tpb=0.0025003 js=1.4693e-17 n=1.0791 eg=1.17 xti=3.0 tref=30
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106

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

* WIRE LOADS
* met3 bottom plates: 12.4 aF/um2 on 8 x 900 um2 plus 40 aF/um on 8 x 120 um of edge
CwPA PHIA VSS 130f
CwPB PHIB VSS 130f
CwA A VSS 40f
CwB B VSS 40f
CwOUT OUT VSS 30f
.ends ess_pump_stage
