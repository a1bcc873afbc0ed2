.subckt ess_det VH LOWTH DET BOR VSS
* DIVIDER
* 18 x 18 um units (about 0.65 pF): 3, 10, 15 and 3 in series put TAPB at 0.6, TAPL at 0.48 and
* TAPD at 0.4 of VH. Every segment stays above 2 pF against mismatch, and the Schmitt gates on
* TAPB and TAPL stay under 1 % of their tap.
XCtop1 VH TAPB sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCtop2 VH TAPB sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCtop3 VH TAPB sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper1 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper2 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper3 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper4 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper5 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper6 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper7 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper8 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper9 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCupper10 TAPB TAPL sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower1 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower2 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower3 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower4 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower5 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower6 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower7 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower8 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower9 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower10 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower11 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower12 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower13 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower14 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XClower15 TAPL TAPD sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCbot1 TAPD VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCbot2 TAPD VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
XCbot3 TAPD VSS sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
CwTAPB TAPB VSS 17f  ; bottom plates of the top segment
CwTAPL TAPL VSS 55f  ; bottom plates of the upper segment
CwTAPD TAPD VSS 83f  ; bottom plates of the lower segment
* Three small MIMs from VH make up for the taps' load to VSS (bottom plates, chain wells, Schmitt
* gates), so a fast ramp sees the chain's ratio too. Their bottom plates sit on VH.
XCtrimb TAPB VH sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1  ; trims set on 2 V/ms ramps at the three corners
XCtriml TAPL VH sky130_fd_pr__cap_mim_m3_1 W=7.4 L=7.4 MF=1
XCtrimd TAPD VH sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 MF=1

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
* A second chain of five from TAPB to TAPD holds TAPL three steps below TAPB. Each of its
* devices sees a fifth of the first chain's drop. W/L is four times the first chain's, and no
* more, because this chain loads XPtap3: at W/L 8 it pulled TAPB and TAPD 0.5 % off their ratio.
XPsub1 NSUB1 NSUB1 TAPB TAPB sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=1 AS=1 PD=5 PS=5
XPsub2 NSUB2 NSUB2 NSUB1 NSUB1 sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=1 AS=1 PD=5 PS=5
XPsub3 TAPL TAPL NSUB2 NSUB2 sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=1 AS=1 PD=5 PS=5
XPsub4 NSUB4 NSUB4 TAPL TAPL sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=1 AS=1 PD=5 PS=5
XPsub5 TAPD TAPD NSUB4 NSUB4 sky130_fd_pr__pfet_01v8_lvt W=2 L=4 AD=1 AS=1 PD=5 PS=5
* their wells to the substrate, a compact well around each device and its tap
XDtap1 VSS NTAP1 sky130_fd_pr__model__parasitic__diode_ps2dn area=22 perim=24
XDtap2 VSS TAPB sky130_fd_pr__model__parasitic__diode_ps2dn area=22 perim=24
XDtap3 VSS TAPD sky130_fd_pr__model__parasitic__diode_ps2dn area=22 perim=24
XDtap4 VSS NTAP4 sky130_fd_pr__model__parasitic__diode_ps2dn area=22 perim=24
XDsub1 VSS TAPB sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18
XDsub2 VSS NSUB1 sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18
XDsub3 VSS NSUB2 sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18
XDsub4 VSS TAPL sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18
XDsub5 VSS NSUB4 sky130_fd_pr__model__parasitic__diode_ps2dn area=20 perim=18

* BIAS
* A native NMOS with its gate on its source sets a nanoamp reference. Its threshold follows the
* input devices' over process and temperature, so the trip stays near Vtn / k.
XMref PB VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=20 L=20 AD=10 AS=10 PD=41 PS=41  ; 0.6, 4 and 30 nA at ss, tt, ff
XPref PB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 AD=1 AS=1 PD=5 PS=5  ; each W=1 leg carries half the reference
* Bias start. PB's gate load sits on VH and the reference alone takes hundreds of microseconds
* to open VH - PB at ss, 0 C, so on a dark start at VIN 0.8 V the Schmitts stayed footed off
* until the hold was far above the threshold. XMsu pulls PB down while BG is low.
XMsu PB BGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* BIAS GOOD
* One mirror leg against a fifth of the reference. Below about 0.9 V the PMOS legs are weaker
* than the input NMOS, so the Schmitts are footed off and their outputs held low until BG rises.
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
XNdf SD BG NDF VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5
XNds NDF LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5  ; off with LOWTH high
XPdz ZD XD VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNdz ZD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNdk ZD BGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* LOWER HAND-OFF SCHMITT
* The hand-off Schmitt on TAPL with five times the input gate against mismatch. On the pump's
* fastest ramps (about 50 V/ms) it trips up to 0.1 V above its slow-ramp level, so the input is
* wider than the standard Schmitt's W/L and the second hysteresis leg weak, which set the slow
* trip near 1.34 V and keep the falling trip 100 mV above BOR.
XPlow1 XL PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPlow2 XL PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPlow4 XL PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPlow3 HL PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPlow5 HL PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 AD=0.5 AS=0.5 PD=3 PS=3  ; a weak second hysteresis leg
XPlowh XL ZL HL VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNlow XL TAPL SL VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2.6 AD=4 AS=4 PD=17 PS=17  ; 20.8 um2 of gate
XNlf SL BG NLF VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5
XNls NLF LT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=1 AS=1 PD=5 PS=5  ; off with LOWTH low
XPlz ZL XL VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNlz ZL XL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNlk ZL BGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* STRAP INPUT
* LOWTH sits at VH or VSS, so a plain inverter pair reads it with no static current. The native
* pull-down holds an open strap at VSS with or without a hold supply, as on TEST. The MIM keeps a
* fast hold ramp from coupling an open strap up through the inverter's gate.
XMlpd LOWTH VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=20 AD=0.5 AS=0.5 PD=3 PS=3
XClpd LOWTH VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1  ; about 50 fF
XPli LB LOWTH VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNli LB LOWTH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPlo LT LB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNlo LT LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* HAND-OFF SELECT
* The strap foots only the selected Schmitt, so the other one never switches and its output
* stays low. DET is the OR of both outputs. A select gate on the outputs alone let the idle
* Schmitt's edge set the latch in the solver during long steps. DET falls slowly for the same
* reason: a 10 ns fall after hand-off, inside one 20 ns step, cleared the latch in the solver.
XPor1 NOR1 ZD VH VH sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 AD=0.42 AS=0.42 PD=2.84 PS=2.84
XPor2 DN ZL NOR1 VH sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 AD=0.42 AS=0.42 PD=2.84 PS=2.84
XNor1 DN ZD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNor2 DN ZL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XPdo DET DN VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 AD=0.5 AS=0.5 PD=3 PS=3
XNdo DET DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 AD=0.21 AS=0.21 PD=1.84 PS=1.84

* BROWN-OUT SCHMITT
XPbor1 XB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPbor2 XB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPbor4 HB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPbor3 XB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3
XPbor5 XB PB VH VH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 AD=0.5 AS=0.5 PD=3 PS=3  ; four legs and one hysteresis leg
XPborh XB ZB HB VH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 AD=0.21 AS=0.21 PD=1.84 PS=1.84
XNbor XB TAPB SB VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.4 L=2.6 AD=3.2 AS=3.2 PD=13.8 PS=13.8  ; 16.6 um2, trips near 0.66 V, 1.1 V of hold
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
CwBGB BGB VSS 4f  ; gates in the three Schmitts
CwBG BG VSS 4f  ; feet of the three Schmitts
CwHD HD VSS 0.5f
CwSD SD VSS 1f
CwZD ZD VSS 1f
CwXL XL VSS 3f
CwHL HL VSS 0.5f
CwSL SL VSS 1f
CwZL ZL VSS 1f
CwLOWTH LOWTH VSS 2f
CwLB LB VSS 1f
CwLT LT VSS 1f
CwNDF NDF VSS 0.5f
CwNLF NLF VSS 0.5f
CwNOR1 NOR1 VSS 0.5f
CwDN DN VSS 1f
CwHB HB VSS 0.5f
CwSB SB VSS 1f
CwZB ZB VSS 1f
CwBB BB VSS 1f
.ends ess_det
