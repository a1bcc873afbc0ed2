.subckt ess_osc VDD VDRV PHI1 PHI2 VSS
* BIAS
* Weak-inversion beta multiplier with K = 8, so I = n Ut ln 8 / R (53 nA at tt, 40 nA at
* ss 0 C, 74 nA at ff 70 C)
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 13 nA/um, gm/ID 27
XMN2a pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 1.6 nA/um, gm/ID 29
XMN2b pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMN2c pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMN2d pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMN2e pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMN2f pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMN2g pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMN2h pbias nbias degen VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XR1 degen tap1 VSS sky130_fd_pr__res_high_po W=0.35 L=280  ; 1.04 Mohm in four legs
XR2 tap1 tap2 VSS sky130_fd_pr__res_high_po W=0.35 L=280
XR3 tap2 tap3 VSS sky130_fd_pr__res_high_po W=0.35 L=280
XR4 tap3 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=280
XMP2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58  ; 5.2 nA/um, gm/ID 21
XMP1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58

* START-UP
* START follows VDD while NBIAS is low and pulls PBIAS to VSS. Pulling PBIAS toward NBIAS
* instead left the bias near zero current for tens of microseconds at ss 0 C.
XMS1 start nbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 AD=0.12 AS=0.12 PD=1.42 PS=1.42  ; weaker than XMS2 up to VIN 0.8 V at ff
XMS2a start nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMS2b start nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMS3 pbias start VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* RING
* Seven starved stages at 0.94 times the reference. f falls to 0.6 of tt at ss 0 C while the
* reference falls to 0.69. The stage current is set for pump delivery at ss 0 C (0.72 MHz there,
* 1.19 MHz at tt), since a faster clock at tt only adds switching loss at light load.
XMH1 head1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9.4 L=1 AD=2.73 AS=2.73 PD=19.38 PS=19.38
XMP1r ring1 ring7 head1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN1r ring1 ring7 foot1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF1 foot1 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.75 L=1 AD=1.09 AS=1.09 PD=8.08 PS=8.08

XMH2 head2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9.4 L=1 AD=2.73 AS=2.73 PD=19.38 PS=19.38
XMP2r ring2 ring1 head2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN2r ring2 ring1 foot2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF2 foot2 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.75 L=1 AD=1.09 AS=1.09 PD=8.08 PS=8.08

XMH3 head3 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9.4 L=1 AD=2.73 AS=2.73 PD=19.38 PS=19.38
XMP3r ring3 ring2 head3 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN3r ring3 ring2 foot3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF3 foot3 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.75 L=1 AD=1.09 AS=1.09 PD=8.08 PS=8.08

XMH4 head4 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9.4 L=1 AD=2.73 AS=2.73 PD=19.38 PS=19.38
XMP4r ring4 ring3 head4 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN4r ring4 ring3 foot4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF4 foot4 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.75 L=1 AD=1.09 AS=1.09 PD=8.08 PS=8.08

XMH5 head5 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9.4 L=1 AD=2.73 AS=2.73 PD=19.38 PS=19.38
XMP5r ring5 ring4 head5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN5r ring5 ring4 foot5 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF5 foot5 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.75 L=1 AD=1.09 AS=1.09 PD=8.08 PS=8.08

XMH6 head6 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9.4 L=1 AD=2.73 AS=2.73 PD=19.38 PS=19.38
XMP6r ring6 ring5 head6 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN6r ring6 ring5 foot6 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF6 foot6 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.75 L=1 AD=1.09 AS=1.09 PD=8.08 PS=8.08

XMH7 head7 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=9.4 L=1 AD=2.73 AS=2.73 PD=19.38 PS=19.38
XMP7r ring7 ring6 head7 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7r ring7 ring6 foot7 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF7 foot7 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.75 L=1 AD=1.09 AS=1.09 PD=8.08 PS=8.08

* CLOCK SHAPING
* The first inverter is skewed toward its NMOS so that CLK stays close to 50 % duty.
XMPck clk ring7 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.45 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMNck clk ring7 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMPckb clkb clk VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNckb clkb clk VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 AD=0.12 AS=0.12 PD=1.42 PS=1.42

* OFF SENSES
* Each output device's real gate is sensed, so that a pair turns on only once the other pair is
* off. An NMOS gate reads off below the low-trip inverter's 0.2 to 0.3 V, a PMOS gate off above
* the high-trip inverter's trip, then an inverter restores the sense.
XMPsn1 offn1 gn1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.8 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMNsn1 offn1 gn1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMPsn2 offn2 gn2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.8 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMNsn2 offn2 gn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMPsp1 onp1 gp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMNsp1 onp1 gp1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.8 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMPsi1 offp1 onp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNsi1 offp1 onp1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMPsp2 onp2 gp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMNsp2 onp2 gp2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.8 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMPsi2 offp2 onp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNsi2 offp2 onp2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 AD=0.12 AS=0.12 PD=1.42 PS=1.42

* NON-OVERLAP
* A pulls PHI1 up and PHI2 down, B the reverse. A waits for N1 and P2 to be off, B for N2 and
* P1, so the lines float between break and make and then cross within one edge.
XMPa1 nanda clk VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMPb1 nanda offn1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMPc1 nanda offp2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNa1 nanda clk stacka1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 AD=0.37 AS=0.37 PD=3.1 PS=3.1
XMNb1 stacka1 offn1 stacka2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 AD=0.37 AS=0.37 PD=3.1 PS=3.1
XMNc1 stacka2 offp2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 AD=0.37 AS=0.37 PD=3.1 PS=3.1

XMPa2 nandb clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMPb2 nandb offn2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMPc2 nandb offp1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNa2 nandb clkb stackb1 VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 AD=0.37 AS=0.37 PD=3.1 PS=3.1
XMNb2 stackb1 offn2 stackb2 VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 AD=0.37 AS=0.37 PD=3.1 PS=3.1
XMNc2 stackb2 offp1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 AD=0.37 AS=0.37 PD=3.1 PS=3.1

* PRE-DRIVERS
* The NMOS gate sits one inverter after the PMOS gate of the same make, so the PMOS gate drivers
* fall more slowly than they rise to bring the two make edges together. The inverters in the
* make path are wide against mismatch: at 1 um the crossing spread over 30 samples at ss from
* 12 ns with both lines high to 15 ns with both low.
XMPpa prea nanda VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMNpa prea nanda VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMPqa pren2 prea VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMNqa pren2 prea VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMPpb preb nandb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XMNpb preb nandb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMPqb pren1 preb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMNqb pren1 preb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* GATE DRIVERS
* The break devices are wide, so that a line floats within a few ns of the clock edge. The make
* device of each PMOS gate sets where the lines cross: at 3.6 um both stayed low for 5.3 ns at
* ss, and at 4 um both stayed high for 1.5 ns at tt.
XMPgp1 gp1 prea VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 AD=2.32 AS=2.32 PD=6 PS=6  ; break
XMNgp1 gp1 prea VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.8 L=0.35 AD=1.1 AS=1.1 PD=8.18 PS=8.18  ; make
XMPgn2 gn2 pren2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 AD=1.74 AS=1.74 PD=4.8 PS=4.8  ; make
XMNgn2 gn2 pren2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; break
XMPgp2 gp2 preb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 AD=2.32 AS=2.32 PD=6 PS=6
XMNgp2 gp2 preb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.8 L=0.35 AD=1.1 AS=1.1 PD=8.18 PS=8.18
XMPgn1 gn1 pren1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=2 AD=1.74 AS=1.74 PD=4.8 PS=4.8
XMNgn1 gn1 pren1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* OUTPUT STAGES
* R x 4C is a quarter of T/10 at ss 0 C. The pump loads a rising phase far more than a falling
* one, and pump delivery at ss 0 C gains only 4 % from 220 / 150 um, which costs 0.3 uA of
* VDD current at tt, so the widths stop here.
XMPo1 PHI1 gp1 VDRV VDRV sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 nf=36 AD=52.2 AS=52.2 PD=22 PS=22  ; 530 ohm at ss 0 C
XMNo1 PHI1 gn1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.35 nf=24 AD=34.8 AS=34.8 PD=15 PS=15  ; 460 ohm at ss 0 C
XMPo2 PHI2 gp2 VDRV VDRV sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 nf=36 AD=52.2 AS=52.2 PD=22 PS=22
XMNo2 PHI2 gn2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.35 nf=24 AD=34.8 AS=34.8 PD=15 PS=15

* WIRE LOADS
Cwring1 ring1 VSS 0.5f
Cwring2 ring2 VSS 0.5f
Cwring3 ring3 VSS 0.5f
Cwring4 ring4 VSS 0.5f
Cwring5 ring5 VSS 0.5f
Cwring6 ring6 VSS 0.5f
Cwring7 ring7 VSS 0.5f
Cwpbias pbias VSS 5f
Cwnbias nbias VSS 5f
Cwgp1 gp1 VSS 10f
Cwgn1 gn1 VSS 10f
Cwgp2 gp2 VSS 10f
Cwgn2 gn2 VSS 10f
CwPHI1 PHI1 VSS 30f
CwPHI2 PHI2 VSS 30f
Cwdegen degen VSS 2f
Cwtap1 tap1 VSS 1f
Cwtap2 tap2 VSS 1f
Cwtap3 tap3 VSS 1f
Cwstart start VSS 1f
Cwhead1 head1 VSS 0.5f
Cwhead2 head2 VSS 0.5f
Cwhead3 head3 VSS 0.5f
Cwhead4 head4 VSS 0.5f
Cwhead5 head5 VSS 0.5f
Cwhead6 head6 VSS 0.5f
Cwhead7 head7 VSS 0.5f
Cwfoot1 foot1 VSS 0.5f
Cwfoot2 foot2 VSS 0.5f
Cwfoot3 foot3 VSS 0.5f
Cwfoot4 foot4 VSS 0.5f
Cwfoot5 foot5 VSS 0.5f
Cwfoot6 foot6 VSS 0.5f
Cwfoot7 foot7 VSS 0.5f
Cwclk clk VSS 1.5f
Cwclkb clkb VSS 1f
Cwoffn1 offn1 VSS 1f
Cwoffn2 offn2 VSS 1f
Cwonp1 onp1 VSS 0.5f
Cwonp2 onp2 VSS 0.5f
Cwoffp1 offp1 VSS 1f
Cwoffp2 offp2 VSS 1f
Cwnanda nanda VSS 1f
Cwnandb nandb VSS 1f
Cwstacka1 stacka1 VSS 0.5f
Cwstacka2 stacka2 VSS 0.5f
Cwstackb1 stackb1 VSS 0.5f
Cwstackb2 stackb2 VSS 0.5f
Cwprea prea VSS 2f
Cwpreb preb VSS 2f
Cwpren1 pren1 VSS 1f
Cwpren2 pren2 VSS 1f
.ends ess_osc
