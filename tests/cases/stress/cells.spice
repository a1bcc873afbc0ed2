* two cells of a stress case: a thin-oxide pair in a cell, a thick-oxide switch and a MIM
.subckt pair IN OUT BODY VSS
XMN OUT IN VSS BODY sky130_fd_pr__nfet_01v8_lvt w = 1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP OUT IN NW NW sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw OUT VSS 1f
.ends pair
.subckt top IN OUT HV VSS
Xpair IN OUT VSS VSS pair
XMH HV IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 HV VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XD1 VSS HV sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-12 perim=4e-6
.ends top
