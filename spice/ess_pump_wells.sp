.subckt ess_pump_wells VIN OUT1 OUT2 OUT3 VOUT VSS
* The well junctions of ess_pump, which extraction does not give. Each stage has two NMOS
* p-wells in deep n-wells on the stage output, and one PMOS n-well on the stage output.
Xstage1 VIN OUT1 VSS ess_pump_stage_wells
Xstage2 OUT1 OUT2 VSS ess_pump_stage_wells
Xstage3 OUT2 OUT3 VSS ess_pump_stage_wells
Xstage4 OUT3 VOUT VSS ess_pump_stage_wells
.ends ess_pump_wells

.subckt ess_pump_stage_wells IN OUT VSS
* p-well 11 x 12 um, deep n-well with its ring 17 x 18 um, PMOS n-well 11 x 13.2 um
DDWA IN OUT ess_pw2dn area=177
DDWB IN OUT ess_pw2dn area=177
* The kit has no n-well to substrate diode, so the ps2dn card stands in for that junction.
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
.ends ess_pump_stage_wells
