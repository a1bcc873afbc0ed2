power: where the cell's current goes at the efficiency point, iload on the hold, hand-off held off by TEST
.include solar_cell.inc
.include ../spice/ess_pump_wells.sp

* CELL AND TEST
Xcell vin 0 solar_cell tlight=1u tramp=10u
Vtest testsrc 0 PWL(0 0 0.5u 0 0.7u 1.2)
Rtest testsrc test 1k

* BLOCKS
* Wired as in the top, with a sense source on each branch of VSW: the oscillator's core (VDD),
* its output stages (VDRV) and the pump's input with its well junctions, and one on the pump's output.
Xhandoff vhold vin vsw vpump det bor test en 0 ess_handoff
Vcore vsw vdd 0
Vdrv vsw vdrv 0
Vpump vsw vpin 0
Xosc vdd vdrv phi1 phi2 0 ess_osc
Xpump vpin phi1 phi2 out1 out2 out3 vout 0 ess_pump
Xwells vpin out1 out2 out3 vout 0 ess_pump_wells
Vout vout vpump 0
Xdet vhold lowth det bor 0 ess_det
XCsw1 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw2 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw3 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw4 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw5 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw6 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw7 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw8 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw9 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCsw10 vsw 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XChold1 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold2 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold3 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold4 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold5 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold6 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold7 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold8 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold9 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
XChold10 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1
CwVSW vsw 0 150f
CwVHOLD vhold 0 200f
CwVPUMP vpump 0 50f
CwPHI1 phi1 0 100f
CwPHI2 phi2 0 100f
CwDET det 0 10f
CwBOR bor 0 10f
Cen en 0 1p
Iload vhold 0 {iload}

* HOLD PRE-CHARGE
* The hold is brought near its settled level through 1 kohm and released at 40 us, so the run
* settles in a few output time constants.
.param vstart=2.65
Vpre pre 0 PWL(0 0 20u {vstart})
Spre vhold pre release 0 hold_switch
Vrelease release 0 PWL(0 1 40u 1 40.1u 0)
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e13

* SWITCH CURRENTS
* Set to 1 only where the pump is simulated from its schematic, since an extracted pump renumbers
* its devices.
.param switches=0
Vswitches switches 0 {switches}

.control
set num_threads=1
save v(vin) v(xcell.open) v(vsw) v(vhold) v(phi1) v(phi2) i(Vcore) i(Vdrv) i(Vpump) i(Vout) v(xhandoff.q) v(xhandoff.qb) v(en)
save v(vpump) v(vout) v(switches)
* Channel currents of the oscillator's PMOS, which carry all of its VDD current: bias and start-up,
* ring, clock, off senses and non-overlap gates, pre-drivers and gate drivers. ngspice gives each
* channel current as a magnitude.
save @m.xosc.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xms1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xosc.xmh1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmh2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmh3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmh4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmh5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmh6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmh7.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xosc.xmpck.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpckb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpsn1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpsn2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpsp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpsp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpsi1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xosc.xmpsi2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpa1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpb1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpa2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpb2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpc2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xosc.xmppa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpqa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmppb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpqb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpgp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpgn2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpgp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmpgn1.msky130_fd_pr__pfet_01v8_lvt[id]
* output stages
save @m.xosc.xmpo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmno1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xosc.xmpo2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xosc.xmno2.msky130_fd_pr__nfet_01v8_lvt[id]
* the pump's switch currents
save @m.xpump.xstage1.xmna.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xstage1.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xstage1.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xstage1.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xpump.xstage2.xmna.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xstage2.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xstage2.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xstage2.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xpump.xstage3.xmna.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xstage3.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xstage3.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xstage3.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xpump.xstage4.xmna.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpump.xstage4.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xstage4.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpump.xstage4.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 160u 0 uic
echo "latch at start:"
print v(xhandoff.q)[0] v(xhandoff.qb)[0] v(en)[0]

* WINDOW
* 60 clock periods from the first PHI1 rise after 100 us
* The rises are found from the time points here and not with meas when, because ngspice 45
* extrapolates a crossing in the first time step after td from the step after it.
let phi_mid = 0.5 * vecmax(v(vsw))
let points = length(time)
let t_prev = time[0, points - 2]
let t_next = time[1, points - 1]
let phi_prev = v(phi1)[0, points - 2]
let phi_next = v(phi1)[1, points - 1]
let rising = (phi_prev lt phi_mid) * (phi_next ge phi_mid)
let rise_time = t_prev + (phi_mid - phi_prev) * (t_next - t_prev) / ((phi_next - phi_prev) * rising + 1 - rising)
let counted = rising * (rise_time ge 100u)
let never = 1
let rises = rise_time * counted + never * (1 - counted)
let t_begin = vecmin(rises)
let t_end = t_begin
repeat 60
  let t_end = vecmin(rises + never * (rises le t_end))
end
if t_end >= never
  echo "no 60 clock periods after 100 us"
  quit 1
end
echo "t_begin = $&t_begin"
echo "t_end = $&t_end"
set from_s = "$&t_begin"
set to_s = "$&t_end"

* LINES
* tools/power_split.py splits VDRV's current by the states of PHI1 and PHI2 over this window.
write power.raw v(phi1) v(phi2) v(vsw) i(Vdrv)
let periods = 60
set numdgt = 12
print t_begin t_end periods > power_window.txt
unset numdgt

* CURRENTS
let icell = (v(xcell.open) - v(vin)) / 200
let cell_a = -1
let core_a = -1
let drv_a = -1
let pump_a = -1
let vsw_a = -1
let out_a = -1
let hold_start = -1
let hold_stop = -1
meas tran cell_a avg icell from=$from_s to=$to_s
meas tran core_a avg i(Vcore) from=$from_s to=$to_s
meas tran drv_a avg i(Vdrv) from=$from_s to=$to_s
meas tran pump_a avg i(Vpump) from=$from_s to=$to_s
meas tran vsw_a avg v(vsw) from=$from_s to=$to_s
meas tran out_a avg i(Vout) from=$from_s to=$to_s
meas tran hold_start find v(vhold) at=$from_s
meas tran hold_stop find v(vhold) at=$to_s

* EFFICIENCY
* as the efficiency testbench reads it: the load's power over the cell's
let cell_power = v(vin) * icell
let load_power = v(vhold) * @iload[dc]
let power_in = -1
let power_out = -1
meas tran power_in avg cell_power from=$from_s to=$to_s
meas tran power_out avg load_power from=$from_s to=$to_s
let eta_pct = 100 * power_out / power_in

* OSCILLATOR CORE
let bias_a = -1
let ring_a = -1
let gates_a = -1
let pre_a = -1
let bias = 0
foreach device mp1 mp2 ms1
  let bias = bias + @m.xosc.x{$device}.msky130_fd_pr__pfet_01v8_lvt[id]
end
let ring = 0
foreach k 1 2 3 4 5 6 7
  let ring = ring + @m.xosc.xmh{$k}.msky130_fd_pr__pfet_01v8_lvt[id]
end
let gates = 0
foreach device mpck mpckb mpsn1 mpsn2 mpsp1 mpsp2 mpsi1 mpsi2 mpa1 mpb1 mpc1 mpa2 mpb2 mpc2
  let gates = gates + @m.xosc.x{$device}.msky130_fd_pr__pfet_01v8_lvt[id]
end
let pre = 0
foreach device mppa mpqa mppb mpqb mpgp1 mpgn2 mpgp2 mpgn1
  let pre = pre + @m.xosc.x{$device}.msky130_fd_pr__pfet_01v8_lvt[id]
end
meas tran bias_a avg bias from=$from_s to=$to_s
meas tran ring_a avg ring from=$from_s to=$to_s
meas tran gates_a avg gates from=$from_s to=$to_s
meas tran pre_a avg pre from=$from_s to=$to_s

* CROWBAR IN THE OUTPUT STAGES
* the current that flows through both devices of a stage at once
let crowbar_a = -1
let crowbar = 0
foreach k 1 2
  let up = @m.xosc.xmpo{$k}.msky130_fd_pr__pfet_01v8_lvt[id]
  let down = @m.xosc.xmno{$k}.msky130_fd_pr__nfet_01v8_lvt[id]
  let crowbar = crowbar + 0.5 * (up + down - abs(up - down))
end
meas tran crowbar_a avg crowbar from=$from_s to=$to_s

let f_mhz = 60e-6 / (t_end - t_begin)
let icell_ua = 1e6 * cell_a
let icore_ua = 1e6 * core_a
let idrv_ua = 1e6 * drv_a
let ipump_ua = 1e6 * pump_a
let iout_ua = 1e6 * out_a
let hold_drift_mv = 1000 * (hold_stop - hold_start)
echo "f_mhz = $&f_mhz"
echo "vsw_v = $&vsw_a"
echo "hold_v = $&hold_stop"
echo "hold_drift_mv = $&hold_drift_mv"
echo "icell_ua = $&icell_ua"
echo "icore_ua = $&icore_ua"
echo "idrv_ua = $&idrv_ua"
echo "ipump_ua = $&ipump_ua"
echo "iout_ua = $&iout_ua"

let ibias_ua = 1e6 * bias_a
let iring_ua = 1e6 * ring_a
let igates_ua = 1e6 * gates_a
let ipre_ua = 1e6 * pre_a
let iideal_ua = 4 * iout_ua
let icrowbar_ua = 1e6 * crowbar_a
let iother_ua = icell_ua - icore_ua - idrv_ua - ipump_ua
echo "ibias_ua = $&ibias_ua"
echo "iring_ua = $&iring_ua"
echo "igates_ua = $&igates_ua"
echo "ipre_ua = $&ipre_ua"
echo "iideal_ua = $&iideal_ua"
echo "icrowbar_ua = $&icrowbar_ua"
echo "iother_ua = $&iother_ua"
echo "eta_pct = $&eta_pct"
let drop = v(vout) - v(vhold)
let drop_a = -1
meas tran drop_a avg drop from=$from_s to=$to_s
let disconnect_drop_mv = 1000 * drop_a
echo "disconnect_drop_mv = $&disconnect_drop_mv"

* BACKWARD CONDUCTION IN THE PUMP'S SWITCHES
* Each switch passes iout forward a period, so its mean channel current beyond iout / 2 is
* twice the charge that it passes backward.
if v(switches)[0] > 0.5
  let ibackward_ua = 0
  let stage_a = -1
  foreach k 1 2 3 4
    let stage = @m.xpump.xstage{$k}.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xpump.xstage{$k}.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
    meas tran stage_a avg stage from=$from_s to=$to_s
    let backward_p_ua = 0.5e6 * (stage_a - out_a)
    echo "ibackward_p{$k}_ua = $&backward_p_ua"
    let stage = @m.xpump.xstage{$k}.xmna.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xpump.xstage{$k}.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]
    meas tran stage_a avg stage from=$from_s to=$to_s
    let backward_n_ua = 0.5e6 * (stage_a - out_a)
    echo "ibackward_n{$k}_ua = $&backward_n_ua"
    let backward_ua = backward_p_ua + backward_n_ua
    let ibackward_ua = ibackward_ua + backward_ua
    echo "ibackward_stage{$k}_ua = $&backward_ua"
  end
  echo "ibackward_ua = $&ibackward_ua"
end
.endc
.end
