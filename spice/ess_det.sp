.subckt ess_det VH DET BOR VSS
* DIVIDER
* the taps sit at 0.6 (TAPB) and 0.4 (TAPD) of VH: 2 pF, 4 pF and 2 pF in series
XCtop VH TAPB sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
XCmid1 TAPB TAPD sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
XCmid2 TAPB TAPD sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
XCbot TAPD VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
CwTAPB TAPB VSS 17f  ; bottom plate of XCtop
CwTAPD TAPD VSS 34f  ; bottom plates of XCmid1 and XCmid2
* Two small MIMs from VH make up for the taps' load to VSS (bottom plates, chain wells, Schmitt
* gates), so a fast ramp sees the chain's ratio too and the threshold does not depend on how fast
* the hold rises. Their bottom plates sit on VH.
XCtrimb TAPB VH sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1  ; about 66 fF
XCtrimd TAPD VH sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4 MF=1  ; about 41 fF

* TAP DC PATH
* Five identical diode-connected PMOS, each in its own well tied to its source, hold the taps
* at 2/5 and 3/5 of VH at DC, so charge left on a tap or lost to leakage bleeds back to the ratio.
* LVT devices, because a 5 V PMOS passes under a picoampere at 0.3 V a segment at ss, 0 C.
* Each sees at most 0.8 V at a 4 V hold. L 8 um keeps the chain near 50 nA at ff, 70 C on a
* 2 V hold and gives 8 um2 of gate against mismatch of the settled ratio.
XPtap1 NTAP1 NTAP1 VH VH sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3  ; 20 pA at 0.3 V, ss, 0 C
XPtap2 TAPB TAPB NTAP1 NTAP1 sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPtap3 TAPD TAPD TAPB TAPB sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPtap4 NTAP4 NTAP4 TAPD TAPD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPtap5 VSS VSS NTAP4 NTAP4 sky130_fd_pr__pfet_01v8_lvt W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
* their wells to the substrate, a compact well around each device and its tap
XDtap1 VSS NTAP1 sky130_fd_pr__model__parasitic__diode_ps2dn area=22 perim=24
XDtap2 VSS TAPB sky130_fd_pr__model__parasitic__diode_ps2dn area=22 perim=24
XDtap3 VSS TAPD sky130_fd_pr__model__parasitic__diode_ps2dn area=22 perim=24
XDtap4 VSS NTAP4 sky130_fd_pr__model__parasitic__diode_ps2dn area=22 perim=24

* BIAS
* A native NMOS with its gate on its source sets a nanoamp reference. Its threshold follows the
* input devices' over process and temperature, so the trip stays near Vtn / k.
XMref PB VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=20 L=20 AD=10 AS=10 PD=41 PS=41  ; 0.6, 4 and 30 nA at ss, tt, ff
XPref PB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 AD=1 AS=1 PD=5 PS=5  ; each W=1 leg carries half the reference

* BIAS GOOD
* One mirror leg against a fifth of the reference. Below about 0.9 V the PMOS legs are weaker
* than the input NMOS, so both Schmitts are footed off and their outputs held low until BG rises.
XPbg BA PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XMbg BA VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=20 AD=2 AS=2 PD=9 PS=9
XPbgi BGB BA VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNbgi BGB BA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPbgo BG BGB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNbgo BG BGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* HAND-OFF SCHMITT
XPdet1 XD PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPdet2 XD PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPdet3 HD PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3  ; third leg, about 100 mV of hysteresis
XPdeth XD ZD HD VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84  ; hysteresis leg, off once tripped
XNdet XD TAPD SD VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.2 L=1.3 AD=1.6 AS=1.6 PD=7.4 PS=7.4  ; 4 um2 of gate
XNdf SD BG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5
XPdz ZD XD VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNdz ZD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNdk ZD BGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPdb DD ZD VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNdb DD ZD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPdo DET DD VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XNdo DET DD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* BROWN-OUT SCHMITT
XPbor1 XB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPbor2 XB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPbor4 HB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPbor3 XB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPbor5 XB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3  ; four legs and one hysteresis leg
XPborh XB ZB HB VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNbor XB TAPB SB VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.2 L=1.3 AD=1.6 AS=1.6 PD=7.4 PS=7.4  ; trips near 0.66 V, 1.1 V of hold
XNbf SB BG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5
* weak pull-up, so a half-driven XB reads as brown-out
XPbz ZB XB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNbz ZB XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XNbk ZB BGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPbb BB ZB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNbb BB ZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPbo BOR BB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XNbo BOR BB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* WIRE LOADS
CwXD XD VSS 3f
CwXB XB VSS 3f
CwPB PB VSS 5f
CwNTAP1 NTAP1 VSS 0.5f
CwNTAP4 NTAP4 VSS 0.5f
CwBA BA VSS 1f
CwBGB BGB VSS 3f  ; gates in both Schmitts
CwBG BG VSS 3f  ; feet of both Schmitts
CwHD HD VSS 0.5f
CwSD SD VSS 1f
CwZD ZD VSS 1f
CwDD DD VSS 1f
CwHB HB VSS 0.5f
CwSB SB VSS 1f
CwZB ZB VSS 1f
CwBB BB VSS 1f
.ends ess_det
