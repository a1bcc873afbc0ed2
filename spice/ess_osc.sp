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
* Seven starved stages at 1.1 times the reference. At ss 0 C the inverters, not the starving
* devices, limit each transition near the rail, so f falls to 0.6 of tt while the reference
* falls to 0.76. The stage current is set for f >= 0.77 MHz at ss 0 C.
XMH1 head1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11 L=1 AD=3.19 AS=3.19 PD=22.58 PS=22.58
XMP1r ring1 ring7 head1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN1r ring1 ring7 foot1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF1 foot1 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.4 L=1 AD=1.28 AS=1.28 PD=9.38 PS=9.38

XMH2 head2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11 L=1 AD=3.19 AS=3.19 PD=22.58 PS=22.58
XMP2r ring2 ring1 head2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN2r ring2 ring1 foot2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF2 foot2 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.4 L=1 AD=1.28 AS=1.28 PD=9.38 PS=9.38

XMH3 head3 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11 L=1 AD=3.19 AS=3.19 PD=22.58 PS=22.58
XMP3r ring3 ring2 head3 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN3r ring3 ring2 foot3 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF3 foot3 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.4 L=1 AD=1.28 AS=1.28 PD=9.38 PS=9.38

XMH4 head4 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11 L=1 AD=3.19 AS=3.19 PD=22.58 PS=22.58
XMP4r ring4 ring3 head4 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN4r ring4 ring3 foot4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF4 foot4 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.4 L=1 AD=1.28 AS=1.28 PD=9.38 PS=9.38

XMH5 head5 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11 L=1 AD=3.19 AS=3.19 PD=22.58 PS=22.58
XMP5r ring5 ring4 head5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN5r ring5 ring4 foot5 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF5 foot5 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.4 L=1 AD=1.28 AS=1.28 PD=9.38 PS=9.38

XMH6 head6 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11 L=1 AD=3.19 AS=3.19 PD=22.58 PS=22.58
XMP6r ring6 ring5 head6 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN6r ring6 ring5 foot6 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF6 foot6 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.4 L=1 AD=1.28 AS=1.28 PD=9.38 PS=9.38

XMH7 head7 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=11 L=1 AD=3.19 AS=3.19 PD=22.58 PS=22.58
XMP7r ring7 ring6 head7 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN7r ring7 ring6 foot7 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMF7 foot7 nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.4 L=1 AD=1.28 AS=1.28 PD=9.38 PS=9.38

* CLOCK SHAPING
* The first inverter is skewed toward its NMOS so that CLK stays close to 50 % duty.
XMPck clk ring7 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.45 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMNck clk ring7 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMPckb clkb clk VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNckb clkb clk VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 AD=0.12 AS=0.12 PD=1.42 PS=1.42

* NON-OVERLAP
* Each phase waits until the other has fallen through its sense inverter's trip (0.27 to
* 0.35 V) and then through the NAND and pre-driver delays, so the gap follows the real edges
* of the loaded outputs.
XMPs2 low2 PHI2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.8 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMNs2 low2 PHI2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMPa1 nand1 clk VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMPb1 nand1 low2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNa1 nand1 clk stack1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNb1 stack1 low2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26

XMPs1 low1 PHI1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.8 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XMNs1 low1 PHI1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMPa2 nand2 clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMPb2 nand2 low1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNa2 nand2 clkb stack2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26
XMNb2 stack2 low1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.26 PS=2.26

* PRE-DRIVERS
* Taper of about 17, since the output gates' charge, not the taper, sets the VDD current.
XMPp1 pre1 nand1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 AD=0.44 AS=0.44 PD=3.58 PS=3.58
XMNp1 pre1 nand1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMPg1 gate1 pre1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 AD=2.9 AS=2.9 PD=7.2 PS=7.2
XMNg1 gate1 pre1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 AD=2.32 AS=2.32 PD=6 PS=6

XMPp2 pre2 nand2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 AD=0.44 AS=0.44 PD=3.58 PS=3.58
XMNp2 pre2 nand2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMPg2 gate2 pre2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 AD=2.9 AS=2.9 PD=7.2 PS=7.2
XMNg2 gate2 pre2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=2 AD=2.32 AS=2.32 PD=6 PS=6

* OUTPUT STAGES
* R x 4C is a quarter of T/10 at ss 0 C. The pump loads a rising phase far more than a falling
* one, and pump delivery at ss 0 C gains only 4 % from 220 / 150 um, which costs 0.3 uA of
* VDD current at tt, so the widths stop here.
XMPo1 PHI1 gate1 VDRV VDRV sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 nf=36 AD=52.2 AS=52.2 PD=22 PS=22  ; 530 ohm at ss 0 C
XMNo1 PHI1 gate1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.35 nf=24 AD=34.8 AS=34.8 PD=15 PS=15  ; 460 ohm at ss 0 C
XMPo2 PHI2 gate2 VDRV VDRV sky130_fd_pr__pfet_01v8_lvt W=180 L=0.35 nf=36 AD=52.2 AS=52.2 PD=22 PS=22
XMNo2 PHI2 gate2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.35 nf=24 AD=34.8 AS=34.8 PD=15 PS=15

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
Cwgate1 gate1 VSS 20f
Cwgate2 gate2 VSS 20f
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
Cwlow1 low1 VSS 1f
Cwlow2 low2 VSS 1f
Cwnand1 nand1 VSS 1f
Cwnand2 nand2 VSS 1f
Cwstack1 stack1 VSS 0.5f
Cwstack2 stack2 VSS 0.5f
Cwpre1 pre1 VSS 2f
Cwpre2 pre2 VSS 2f
.ends ess_osc
