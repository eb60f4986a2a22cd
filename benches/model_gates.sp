gate network time constants of the core, with the bypass held on and held off
.include $ROOT/cells/trsw_top.spice

.param bypass=1
.param stop=340n
.csparam stop_time={stop}

VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}

* control rises at 20 ns through the whole-switch run's source resistance, and the one-shot
* output is held at the bypass level
VCTRL ctrl_src 0 PWL(0 0 20n 0 21n {vdd})
RCTRL ctrl_src ctrl 200
VPULSE pulse_src 0 {bypass * vdd}
RPULSE pulse_src pulse 200
RANT ant 0 50
RTX tx 0 50
RRX rx 0 50
XCORE ant tx rx ctrl pulse vdd18 vddh 0 trsw_core

* per-gate resistor alone: the common nodes of a lone throw step through 50 ohm
VSTEP step 0 PWL(0 0 20n 0 21n {vddh})
RSTEPS step gsc_g 50
RSTEPH step ghc_g 50
RSTEPGS step gs_g 1k
RSTEPGH step gh_g 1k
RANTG ant_g 0 50
RRFG rf_g 0 50
XRG ant_g rf_g gs_g gsc_g gh_g ghc_g vddh 0 trsw_throw_with_wells

VHALF18 half18 0 {vdd/2}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vddh half18 ctrl step xcore.ctrl_h xcore.ctrl_hb
+ xcore.xthtx.xdrawn.gs1 xcore.xthtx.xdrawn.gs4 xcore.xthtx.xdrawn.gh1 xcore.xthtx.xdrawn.gh4
+ xcore.xthrx.xdrawn.gs1 xcore.xthrx.xdrawn.gs4 xcore.xthrx.xdrawn.gh1 xcore.xthrx.xdrawn.gh4
+ xrg.xdrawn.gs1 xrg.xdrawn.gh1

* bypass held on: the transmit series and receive shunt gates rise to the followers' top, the
* receive series and transmit shunt gates fall through the bypass
tran 0.2n $&stop_time 0 0.5n
wrdata model_gates_drive.txt xcore.ctrl_hb
let vh = v(vddh)[0]
let half18 = v(half18)[0]
let halfh = 0.5 * vh
let fall_level = 0.368 * vh
let rgcg_level = 0.632 * vh
let t_drive = -1
let t_drive_b = -1
let t_ctrl = -1
meas tran t_drive when v(xcore.ctrl_h)=$&halfh rise=1
meas tran t_drive_b when v(xcore.ctrl_hb)=$&halfh fall=1
meas tran t_ctrl when v(ctrl)=$&half18 rise=1
let fall1 = -1
let fall4 = -1
let shunt_fall1 = -1
let shunt_fall4 = -1
meas tran fall1 when v(xcore.xthrx.xdrawn.gs1)=$&fall_level fall=1
meas tran fall4 when v(xcore.xthrx.xdrawn.gs4)=$&fall_level fall=1
meas tran shunt_fall1 when v(xcore.xthtx.xdrawn.gh1)=$&fall_level fall=1
meas tran shunt_fall4 when v(xcore.xthtx.xdrawn.gh4)=$&fall_level fall=1
let t_held = t_drive + 300n
let held1 = -1
let held4 = -1
let shunt_held1 = -1
let shunt_held4 = -1
meas tran held1 find v(xcore.xthtx.xdrawn.gs1) at=$&t_held
meas tran held4 find v(xcore.xthtx.xdrawn.gs4) at=$&t_held
meas tran shunt_held1 find v(xcore.xthrx.xdrawn.gh1) at=$&t_held
meas tran shunt_held4 find v(xcore.xthrx.xdrawn.gh4) at=$&t_held
let rgcg_series = -1
let rgcg_shunt = -1
meas tran rgcg_series trig v(step) val=$&halfh rise=1 targ v(xrg.xdrawn.gs1) val=$&rgcg_level rise=1
meas tran rgcg_shunt trig v(step) val=$&halfh rise=1 targ v(xrg.xdrawn.gh1) val=$&rgcg_level rise=1
if t_drive > 0 & t_drive_b > 0 & t_ctrl > 0 & fall1 > 0 & fall4 > 0 & shunt_fall1 > 0 & shunt_fall4 > 0
  if held1 > 0 & held4 > 0 & shunt_held1 > 0 & shunt_held4 > 0 & rgcg_series > 0 & rgcg_shunt > 0
    let vddh_v = vh
    let drive_edge_ns = 1e9 * t_drive_b
    let ls_rise_ns = 1e9 * (t_drive - t_ctrl)
    let ls_fall_ns = 1e9 * (t_drive_b - t_ctrl)
    let series_fall_ns = 1e9 * ((fall1 + fall4 + abs(fall1 - fall4)) / 2 - t_drive_b)
    let shunt_fall_ns = 1e9 * ((shunt_fall1 + shunt_fall4 + abs(shunt_fall1 - shunt_fall4)) / 2 - t_drive_b)
    let series_held_v = (held1 + held4 - abs(held1 - held4)) / 2
    let shunt_held_v = (shunt_held1 + shunt_held4 - abs(shunt_held1 - shunt_held4)) / 2
    let series_gate_ns = 1e9 * rgcg_series
    let shunt_gate_ns = 1e9 * rgcg_shunt
    print vddh_v drive_edge_ns ls_rise_ns ls_fall_ns series_fall_ns shunt_fall_ns series_held_v shunt_held_v series_gate_ns shunt_gate_ns
  end
end

* bypass held off: the common gate resistors alone
alterparam bypass=0
alterparam stop=3.5u
reset
tran 10n 3.5u 0 10n
let vh = v(vddh)[0]
let halfh = 0.5 * vh
let rise_level = 0.632 * vh
let t_drive = -1
let rise1 = -1
let shunt_rise1 = -1
meas tran t_drive when v(xcore.ctrl_h)=$&halfh rise=1
meas tran rise1 when v(xcore.xthtx.xdrawn.gs1)=$&rise_level rise=1
meas tran shunt_rise1 when v(xcore.xthrx.xdrawn.gh1)=$&rise_level rise=1
if t_drive > 0 & rise1 > 0 & shunt_rise1 > 0
  let series_common_ns = 1e9 * (rise1 - t_drive)
  let shunt_common_ns = 1e9 * (shunt_rise1 - t_drive)
  print series_common_ns shunt_common_ns
end
.endc
.end
