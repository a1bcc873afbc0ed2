.subckt ess_pump_wells VIN OUT1 OUT2 OUT3 VOUT VSS
* The well junctions of ess_pump, which extraction does not give. Each stage has two NMOS
* p-wells in deep n-wells on the stage output, and one PMOS n-well on the stage output.
Xstage1 VIN OUT1 VSS ess_pump_stage_wells
Xstage2 OUT1 OUT2 VSS ess_pump_stage_wells
Xstage3 OUT2 OUT3 VSS ess_pump_stage_wells
Xstage4 OUT3 VOUT VSS ess_pump_stage_wells nwell_area=72.7 nwell_perim=40.0
.ends ess_pump_wells

.subckt ess_pump_stage_wells IN OUT VSS nwell_area=141.4 nwell_perim=49.0
* Drawn wells, as area and perimeter: each p-well 8.43 x 13.47 um (113.6 um2, 43.8 um), the
* outer edge of each n-well ring around a deep n-well 11.83 x 16.87 um (199.6 um2, 57.4 um), and
* the PMOS n-well 15.25 x 9.27 um (141.4 um2, 49.0 um), in the last stage 15.25 x 4.77 um around
* its narrower PMOS (72.7 um2, 40.0 um)
DDWA IN OUT ess_pw2dn area=157.4
DDWB IN OUT ess_pw2dn area=157.4
* The kit has no n-well to substrate diode, so the ps2dn card stands in for that junction.
XDSA VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=199.6 perim=57.4
XDSB VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=199.6 perim=57.4
XDSP VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area={nwell_area} perim={nwell_perim}
.ends ess_pump_stage_wells


* P-WELL TO DEEP N-WELL JUNCTION
* The kit's pw2dn diode can't be simulated forward-biased in ngspice 45, and every start from
* dark forward-biases it: its series resistance scales to picohms, which swamps the solution,
* and its sidewall charge breaks at 0.27 V. This card keeps the kit's bottom-wall parameters
* without the series resistance, and the sidewall is counted as area (1 um2 a micron of the
* p-well's edge).
.model ess_pw2dn d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cta=0.0016157 tpb=0.0025003 js=1.4693e-17 n=1.0791 eg=1.17 xti=3.0 tref=30
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
