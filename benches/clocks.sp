clocks: crossing of the phases at mid swing, edges and output-stage overlap into the pump at the delivery point
.include solar_cell.inc
.include ../spice/ess_pump_wells.sp

* SUPPLY
* the cell straight on VDD and VDRV, with the VSW decoupling of the top level
Xcell vin 0 solar_cell tlight=1u tramp=1u
XCsw1 vin 0 sky130_fd_pr__cap_mim_m3_1 W=67 L=67 MF=1
XCsw2 vin 0 sky130_fd_pr__cap_mim_m3_1 W=67 L=67 MF=1

* DEVICE UNDER TEST AND LOAD
Xosc vin vin phi1 phi2 0 ess_osc
Xpump vin phi1 phi2 out1 out2 out3 vout 0 ess_pump
Xwells vin out1 out2 out3 vout 0 ess_pump_wells
* The cell and the hold come up within 1 us
Vhold holdsrc 0 PWL(0 0 1u 0 2u {vhold})
XRhold holdsrc vout sky130_fd_pr__res_generic_po W=1 L=2
CwPHI1 phi1 0 100f
CwPHI2 phi2 0 100f

* PUMP PRE-CHARGE
* An empty pump takes up to 20 us at ss to fill its flying caps, and until then the crossing
* reads slow. Each flying cap and stage output therefore starts at its settled level, as a share
* of the span from VIN to the hold (mean of tt and ss over the 24 to 30 us of a run from empty).
* The bias then sets the window: the period settles to 0.03 % by 9 us at ss.
.param fill1=-0.10 fill2=0.155 fill3=0.405 fill4=0.70
.ic v(out1)={vdd+0.23*(vhold-vdd)} v(out2)={vdd+0.49*(vhold-vdd)} v(out3)={vdd+0.74*(vhold-vdd)}
.ic v(xpump.xstage1_a)={vdd+fill1*(vhold-vdd)} v(xpump.xstage1_b)={vdd+fill1*(vhold-vdd)}
.ic v(xpump.xstage2_a)={vdd+fill2*(vhold-vdd)} v(xpump.xstage2_b)={vdd+fill2*(vhold-vdd)}
.ic v(xpump.xstage3_a)={vdd+fill3*(vhold-vdd)} v(xpump.xstage3_b)={vdd+fill3*(vhold-vdd)}
.ic v(xpump.xstage4_a)={vdd+fill4*(vhold-vdd)} v(xpump.xstage4_b)={vdd+fill4*(vhold-vdd)}
* the schematic's names for the same nets
.ic v(xpump.xstage1.a)={vdd+fill1*(vhold-vdd)} v(xpump.xstage1.b)={vdd+fill1*(vhold-vdd)}
.ic v(xpump.xstage2.a)={vdd+fill2*(vhold-vdd)} v(xpump.xstage2.b)={vdd+fill2*(vhold-vdd)}
.ic v(xpump.xstage3.a)={vdd+fill3*(vhold-vdd)} v(xpump.xstage3.b)={vdd+fill3*(vhold-vdd)}
.ic v(xpump.xstage4.a)={vdd+fill4*(vhold-vdd)} v(xpump.xstage4.b)={vdd+fill4*(vhold-vdd)}
.csparam want_fill={vdd+fill4*(vhold-vdd)}

.control
set num_threads=1
option klu
save v(vin) v(phi1) v(phi2) v(xcell.open)
save v(xpump.xstage4_a) v(xpump.xstage4.a)
save @m.xosc.xmpo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmno1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xosc.xmpo2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmno2.msky130_fd_pr__nfet_01v8_lvt[id]
* The run halts on the first PHI1 rise past 0.25 V after 10 us, reads the period from two rises
* before it, and ends 0.3 periods after 10 us plus three periods, which is past the window's third
* rise; nothing later is measured. Where no period can be read, it runs on to 16 us.
stop when v(phi1) > 0.25 when time > 10u
tran 2n 16u 0 uic
if time[length(time) - 1] < 15.9u
  let early_a = -1
  let early_b = -1
  meas tran early_a when v(phi1)=0.25 rise=1 td=6u
  meas tran early_b when v(phi1)=0.25 rise=2 td=6u
  let stop_s = 16u
  if early_a > 0 and early_b > early_a
    let stop_s = 10u + 3.3 * (early_b - early_a)
  end
  if stop_s > 16u
    let stop_s = 16u
  end
  set stop_at = "$&stop_s"
  delete all
  stop when time > $stop_at
  resume
end
delete all
let start_phi1 = v(phi1)[0]
let start_phi2 = v(phi2)[0]
echo "start: phi1 $&start_phi1 phi2 $&start_phi2"

* ngspice drops an .ic on a net that does not exist, so the pre-charge is checked
set extracted = "$?&v(xpump.xstage4_a)"
if $extracted
  let start_fill = v(xpump.xstage4_a)[0]
else
  let start_fill = v(xpump.xstage4.a)[0]
end
if abs(start_fill - want_fill) > 0.1
  echo "the pump pre-charge did not take: $&start_fill V"
  quit 1
end

* LEVELS
* Mid swing is half the cell node that the output stages pull up to, over the window.
meas tran tbegin when v(phi1)=0.25 rise=1 td=10u
meas tran tend when v(phi1)=0.25 rise=3 td=10u
let vin_avg = -1
meas tran vin_avg avg v(vin) from=$&tbegin to=$&tend
let vlow = 0.1 * vin_avg
let vmid = 0.5 * vin_avg
let vhigh = 0.9 * vin_avg

* PERIOD
meas tran cross1 when v(phi1)=$&vmid rise=1 td=10u
meas tran cross3 when v(phi1)=$&vmid rise=3 td=10u
let period = (cross3 - cross1) / 2
let quarter = period / 4

* EDGES
* Each 10 % crossing is searched from a quarter period before the 50 % crossing, because a
* phase that is low is kicked above 10 % through the pump when the other phase rises.
let search1 = cross1 - quarter
meas tran rise1a when v(phi1)=$&vlow rise=1 from=$&search1
meas tran rise1b when v(phi1)=$&vhigh rise=1 from=$&rise1a
meas tran fall1a when v(phi1)=$&vhigh fall=1 from=$&rise1b
meas tran fall1b when v(phi1)=$&vlow fall=1 from=$&fall1a
meas tran mid1f when v(phi1)=$&vmid fall=1 from=$&rise1b
let search2 = mid1f - quarter
meas tran rise2a when v(phi2)=$&vlow rise=1 from=$&search2
meas tran rise2b when v(phi2)=$&vhigh rise=1 from=$&rise2a
meas tran fall2a when v(phi2)=$&vhigh fall=1 from=$&rise2b
meas tran fall2b when v(phi2)=$&vlow fall=1 from=$&fall2a

* CROSSINGS AT MID SWING
* At each edge the rising line's mid-swing time less the falling line's: below zero both lines
* are high for that long, above zero both are low.
let search12 = cross1 + quarter
meas tran fall1m when v(phi1)=$&vmid fall=1 from=$&search12
let search12 = fall1m - quarter
meas tran rise2m when v(phi2)=$&vmid rise=1 from=$&search12
let search21 = rise2m + quarter
meas tran fall2m when v(phi2)=$&vmid fall=1 from=$&search21
let search21 = fall2m - quarter
meas tran rise1m when v(phi1)=$&vmid rise=1 from=$&search21
let skew12 = rise2m - fall1m
let skew21 = rise1m - fall2m
let skew_min = skew12
let skew_max = skew21
if skew21 < skew12
  let skew_min = skew21
  let skew_max = skew12
end
let both_high_ns = 0
if skew_min < 0
  let both_high_ns = -1e9 * skew_min
end
let both_low_ns = 0
if skew_max > 0
  let both_low_ns = 1e9 * skew_max
end

* OUTPUT-STAGE OVERLAP
* Time over the two periods in which an output stage's PMOS and NMOS both conduct, each above
* 1 uA or three times its own off-state current, whichever is more. The off-state currents are
* read a quarter period into each half, and reach about 1 uA in the NMOS at ff, 70 C. A floating
* line that the pump kicks above VIN returns charge through its PMOS, which is no crowbar, so
* only the time with the line below VIN counts.
let from_s = cross1
let to_s = cross3
let low1_at = fall1m + quarter
let high1_at = cross1 + quarter
let low2_at = rise1m - 3 * quarter
let high2_at = rise2m + quarter
let overlap_ns = 0
foreach k 1 2
  let up = @m.xosc.xmpo{$k}.msky130_fd_pr__pfet_01v8_lvt[id]
  let down = @m.xosc.xmno{$k}.msky130_fd_pr__nfet_01v8_lvt[id]
  let low_at = low2_at
  let high_at = high2_at
  if $k eq 1
    let low_at = low1_at
    let high_at = high1_at
  end
  let up_off = -1
  let down_off = -1
  meas tran up_off find up at=$&low_at
  meas tran down_off find down at=$&high_at
  let up_on = 3 * abs(up_off)
  if up_on < 1u
    let up_on = 1u
  end
  let down_on = 3 * abs(down_off)
  if down_on < 1u
    let down_on = 1u
  end
  let line = v(phi{$k})
  let both_on = (abs(up) gt up_on) * (abs(down) gt down_on) * (line lt v(vin))
  let stage_ns = -1
  meas tran stage_ns integ both_on from=$&from_s to=$&to_s
  let stage_ns = 1e9 * stage_ns
  if stage_ns > overlap_ns
    let overlap_ns = stage_ns
  end
end

* FIGURES
let rise1 = rise1b - rise1a
let fall1 = fall1b - fall1a
let rise2 = rise2b - rise2a
let fall2 = fall2b - fall2a
compose edges values $&rise1 $&fall1 $&rise2 $&fall2
let edge_pct = 100 * vecmax(edges) / (period / 2)
let edge_min_pct = 100 * vecmin(edges) / (period / 2)
let f_mhz = 1e-6 / period
print both_high_ns both_low_ns overlap_ns edge_pct edge_min_pct f_mhz
.endc
.end
