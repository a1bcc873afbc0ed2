* INDOOR SOLAR CELL
* open-circuit {vdd} behind the cell's 200 ohm series resistance, lit at tlight by a ramp of tramp,
* and dark again from tdark by the same ramp
.subckt solar_cell OUT VSS tlight=1u tramp=10u tdark=100
Vcell open VSS PWL(0 0 {tlight} 0 {tlight+tramp} {vdd} {tdark} {vdd} {tdark+tramp} 0)
Rseries open OUT 200
.ends solar_cell
