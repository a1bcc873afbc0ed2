.subckt ess_handoff VH VIN VSW VPUMP DET BOR TEST EN VSS
* BIAS
XMref PB VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=10 L=20 AD=5 AS=5 PD=21 PS=21  ; about 2 nA at tt
XPref PB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 AD=1 AS=1 PD=5 PS=5

* BIAS START
* As in the detector, a leg against a fifth of the reference tells when the bias is up, and
* XMsu pulls PB down until it is. Without it XT lagged the hold on a dark start at VIN 0.8 V
* and TEST held the latch clear far above the threshold.
XPbg BA PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XMbg BA VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=20 AD=1 AS=1 PD=5 PS=5
XPbgi BGB BA VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNbgi BGB BA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XMsu PB BGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* TEST INPUT
* The native pull-down holds an undriven TEST low with or without a hold supply.
XMtpd TEST VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=20 AD=0.5 AS=0.5 PD=3 PS=3
XPtst XT PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XNtst XT TEST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 AD=0.21 AS=0.21 PD=1.84 PS=1.84  ; off at 0.4 V ff 70 C, on at 1.2 V ss 0 C
XPtsi CLRT XT VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNtsi CLRT XT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* BROWN-OUT CLEAR
XPbi CLRB BOR VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNbi CLRB BOR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* LATCH
* Q = NOR(QB, CLRB, CLRT) and QB = NOR(DET, Q). The Q side has a long three-high PMOS stack and
* a capacitor to VSS, and QB a capacitor to VH, so the latch comes up clear on a rising hold.
* DET gates the PMOS next to QB. Gated next to VH, it left QB1 floating while Q was low, and a
* DET edge from a 4 V hold coupled QB1 to -2.7 V.
XPq1 Q1 QB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPq2 Q2 CLRB Q1 VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPq3 Q CLRT Q2 VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNq1 Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XNq2 Q CLRB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XNq3 Q CLRT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XPqb1 QB1 Q VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XPqb2 QB DET QB1 VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XNqb1 QB DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNqb2 QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XCq Q VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
XCqb VH QB sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
CwQB QB VSS 1f  ; bottom plate of XCqb

* LEVEL SHIFT
* N is high only while the hold domain drives it: a follower from VIN with its gate on Q lifts
* it and the native device pulls it down once Q is gone. Nothing holds N high from the VIN side,
* so a dead hold domain always leaves the switch on.
XNlsu VIN Q N VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5
XNls N QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5
XMnpd N VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=20 AD=0.5 AS=0.5 PD=3 PS=3

* VIN SWITCH GATE DRIVER
* The first stage trips low, because at ss 0 C the follower leaves N near 0.45 V.
XPm M N VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XNm M N VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPg G M VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 AD=2.9 AS=2.9 PD=20.6 PS=20.6  ; switch off in 0.15 us at ss 0 C
XNg G M VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* VIN SWITCH
* Before hand-off XPwb ties the well WB to VIN. After it the follower below lifts WB to about
* 1.0 V at ff 70 C, which cuts the leakage at VIN 0.8 V from about 400 nA to about 130 nA.
XPsw VSW G VIN WB sky130_fd_pr__pfet_01v8_lvt W=600 L=0.8 AD=174 AS=174 PD=1201 PS=1201  ; 6 mV at 18 uA, ss 0 C
XPwb WB Q VIN WB sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5
XDwb VSS WB sky130_fd_pr__model__parasitic__diode_ps2dn area=1500 perim=1210

* WELL BIAS
* A source follower from the hold with its gate clamped by three NMOS diodes keeps WB near
* 1.7 V at a 4 V hold, below the 1.95 V rating of the switch.
XPwc1 WC1 PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 AD=2 AS=2 PD=9 PS=9
XPwc2 GC QD WC1 VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNwc GC QD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNcl1 GC GC CL1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 AD=3 AS=3 PD=13 PS=13
XNcl2 CL1 CL1 CL2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 AD=3 AS=3 PD=13 PS=13
XNcl3 CL2 CL2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=2 AD=3 AS=3 PD=13 PS=13
XNwf VH GC WB VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5

* VSW CLAMP
* Once EN is up, VSW is held at VSS. Behind the open disconnect the stopped pump otherwise
* returns its stage charge to VSW, which kept the clocks running for hundreds of microseconds.
XNvc VSW EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5

* ENABLE DELAY AND DRIVER
* The long PMOS charges ED slowly and the NMOS clears it at once, so EN rises late and falls early.
XPei QD Q VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNei QD Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPed ED QD VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 AD=0.21 AS=0.21 PD=1.84 PS=1.84  ; EN 0.77 us after Q at ss 0 C
XNed ED QD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XCed ED VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
XPeb EB ED VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNeb EB ED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPeo EN EB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 AD=2 AS=2 PD=9 PS=9  ; 1 pF load
XNeo EN EB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5

* OUTPUT DISCONNECT
* The pump reaches VH only through XPdis. Its gate DG is low while the latch is clear and VPUMP
* has come up to VH, and follows VH once the latch sets, so the stopped pump never carries the hold.
XPdis VH DG VPUMP NW sky130_fd_pr__pfet_g5v0d10v5 W=15 L=0.5 AD=7.5 AS=7.5 PD=31 PS=31  ; W/L 30, 3.4 mV at 4.7 uA, ss 0 C

* WELL SWITCH
* NW follows the higher of VPUMP and VH, so neither junction of XPdis is forward-biased by more than a diode.
XPwp NW VH VPUMP NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XPwh NW VPUMP VH NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XDnw VSS NW sky130_fd_pr__model__parasitic__diode_ps2dn area=170 perim=56

* PUMP COMPARATOR
* Common-gate pair of unit PMOS on two equal native sinks. Y rises once VPUMP is within about
* 10 mV of VH, so a pump that only reaches a level below a hold kept up by other means is never
* connected to it. Once connected, XPcs adds seven units and the trip falls to about 100 mV below
* VH, which holds the disconnect on through the ripple of normal delivery.
XPch X X VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.5 AS=0.5 PD=3 PS=3
XMch X VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=4 AD=0.5 AS=0.5 PD=3 PS=3  ; 0.2 nA at ss 0 C, 9 nA at ff 70 C
XPcp1 Y X VPUMP NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.5 AS=0.5 PD=3 PS=3
XPcs YS YB VPUMP NW sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5
XPcp2 Y X YS NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.5 AS=0.5 PD=3 PS=3
XPcp3 Y X YS NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.5 AS=0.5 PD=3 PS=3
XPcp4 Y X YS NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.5 AS=0.5 PD=3 PS=3
XPcp5 Y X YS NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.5 AS=0.5 PD=3 PS=3
XPcp6 Y X YS NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.5 AS=0.5 PD=3 PS=3
XPcp7 Y X YS NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.5 AS=0.5 PD=3 PS=3
XPcp8 Y X YS NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 AD=0.5 AS=0.5 PD=3 PS=3
XMcp Y VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=4 AD=0.5 AS=0.5 PD=3 PS=3
* Y sits on a capacitor, because the units' well junctions otherwise coupled a hold pre-charge
* into it and read as a pump at the hold. The set latch clears Y, so TEST raised soon after a
* hand-off never finds it high.
XCy Y VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
XNyr Y Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPyi YB Y VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNyi YB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPyo YN YB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNyo YN YB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* DISCONNECT GATE
* DG = NAND(QD, YN), with XPds across the pull-ups. XPds holds DG up whenever VPUMP is more than a
* threshold below VH, even while the hold domain is still too low for the gates, and the native
* device keeps DG at VSS while the hold domain has no supply.
XPdl DG QD VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XPdy DG YN VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XPds DG VPUMP VH VH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 AD=2 AS=2 PD=9 PS=9  ; beats the pull-down below by about 60 times
XNdq DG QD DN VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNdy DN YN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XMdpd DG VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=20 AD=0.5 AS=0.5 PD=3 PS=3

* COLD-START PULL-DOWN
* The native device alone loses DG to coupling from the rising VPUMP, so a start from an empty
* hold saw DG near 0.5 V. Z follows VPUMP once VPUMP is a threshold above VH, before the hold
* domain has a supply, and pulls DG to VSS. The leg draws from VPUMP, not from the hold.
XPz Z VH VPUMP NW sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XMz Z VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=20 AD=0.5 AS=0.5 PD=3 PS=3
XNdz DG Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* WIRE LOADS
CwG G VSS 60f
CwN N VSS 5f
CwM M VSS 3f
CwWB WB VSS 10f
CwQ Q VSS 3f
CwEN EN VSS 10f
CwDG DG VSS 10f
CwNW NW VSS 10f
CwX X VSS 2f
CwY Y VSS 2f
CwYS YS VSS 2f
CwYB YB VSS 2f
CwYN YN VSS 2f
CwDN DN VSS 1f
CwZ Z VSS 2f
CwPB PB VSS 5f
CwBA BA VSS 1f
CwBGB BGB VSS 1f
CwXT XT VSS 1f
CwCLRT CLRT VSS 2f
CwCLRB CLRB VSS 2f
CwQ1 Q1 VSS 0.5f
CwQ2 Q2 VSS 0.5f
CwQB1 QB1 VSS 0.5f
CwQD QD VSS 5f  ; gates across the block
CwWC1 WC1 VSS 0.5f
CwGC GC VSS 1f
CwCL1 CL1 VSS 0.5f
CwCL2 CL2 VSS 0.5f
CwED ED VSS 1f
CwEB EB VSS 2f
.ends ess_handoff
