throw on-resistance, port capacitance and gate time constants
.include $ROOT/cells/trsw_top.spice
VDDH vddh 0 {vddh}
VREF vref 0 0

* on throw, series resistance
VONS on_src 0 {vddh}
RONS on_src on_gs 1k
ITEST 0 ant_r DC 1m
VRET rf_r 0 0
XRON ant_r rf_r on_gs gsc_r 0 ghc_r vddh 0 trsw_throw_with_wells

* on throw, both ports driven together
VONC on_src_c 0 {vddh}
RONC on_src_c on_gs_c 1k
VAC_ON ant_c 0 DC 0 AC 1
XCON ant_c ant_c on_gs_c gsc_c 0 ghc_c vddh 0 trsw_throw_with_wells

* off throw seen from the antenna, its own port terminated
VOFFH off_src 0 {vddh}
ROFFH off_src off_gh 1k
VAC_OFF ant_o 0 DC 0 AC 1
ROFFT rf_o 0 50
XCOFF ant_o rf_o 0 gsc_o off_gh ghc_o vddh 0 trsw_throw_with_wells

* gate time constants, bypass off: both drives step through 1k with 1 ns edges
VSTEP step 0 PULSE(0 {vddh} 10n 1n 1n 10u 20u)
RSTEPS step gs_t 1k
RSTEPH step gh_t 1k
RTERMA ant_t 0 50
RTERMR rf_t 0 50
XTAU ant_t rf_t gs_t gsc_t gh_t ghc_t vddh 0 trsw_throw_with_wells

* gate resistor alone: the common nodes step through 50 ohm
VSTEPC stepc 0 PULSE(0 {vddh} 10n 1n 1n 10u 20u)
RSTEPCS stepc gsc_g 50
RSTEPCH stepc ghc_g 50
RSTEPGS stepc gs_g 1k
RSTEPGH stepc gh_g 1k
RTERMAG ant_g 0 50
RTERMRG rf_g 0 50
XRGCG ant_g rf_g gs_g gsc_g gh_g ghc_g vddh 0 trsw_throw_with_wells

.control
set num_threads=1

op
let ron_ohm = (v(ant_r) - v(rf_r)) / 1m
if ron_ohm > 0
  print ron_ohm
end

ac lin 1 2e9 2e9
let omega = 2 * pi * 2e9
let con_ff = 1e15 * imag(-i(VAC_ON)) / omega
let coff_ant_ff = 1e15 * imag(-i(VAC_OFF)) / omega
if con_ff > 0
  print con_ff
end
if coff_ant_ff > 0
  print coff_ant_ff
end

save vddh step stepc xtau.xdrawn.gs1 xtau.xdrawn.gs4 xtau.xdrawn.gh1 xtau.xdrawn.gh4 xrgcg.xdrawn.gs1 xrgcg.xdrawn.gh1
tran 5n 4u 0 5n
let half = 0.5 * v(vddh)[0]
let tau_level = 0.632 * v(vddh)[0]

* fastest gate of each stack, then the slower stack for rg*cg
let t_gs1 = -1
let t_gs4 = -1
let t_gh1 = -1
let t_gh4 = -1
let t_rgcg_series = -1
let t_rgcg_shunt = -1
meas tran t_gs1 trig v(step) val=$&half rise=1 targ v(xtau.xdrawn.gs1) val=$&tau_level rise=1
meas tran t_gs4 trig v(step) val=$&half rise=1 targ v(xtau.xdrawn.gs4) val=$&tau_level rise=1
meas tran t_gh1 trig v(step) val=$&half rise=1 targ v(xtau.xdrawn.gh1) val=$&tau_level rise=1
meas tran t_gh4 trig v(step) val=$&half rise=1 targ v(xtau.xdrawn.gh4) val=$&tau_level rise=1
meas tran t_rgcg_series trig v(stepc) val=$&half rise=1 targ v(xrgcg.xdrawn.gs1) val=$&tau_level rise=1
meas tran t_rgcg_shunt trig v(stepc) val=$&half rise=1 targ v(xrgcg.xdrawn.gh1) val=$&tau_level rise=1

if t_gs1 > 0 & t_gs4 > 0
  let tau_series_ns = 1e9 * (t_gs1 + t_gs4 - abs(t_gs1 - t_gs4)) / 2
  print tau_series_ns
end
if t_gh1 > 0 & t_gh4 > 0
  let tau_shunt_ns = 1e9 * (t_gh1 + t_gh4 - abs(t_gh1 - t_gh4)) / 2
  print tau_shunt_ns
end
if t_rgcg_series > 0 & t_rgcg_shunt > 0
  let rgcg_ns = 1e9 * (t_rgcg_series + t_rgcg_shunt + abs(t_rgcg_series - t_rgcg_shunt)) / 2
  print rgcg_ns
end
.endc
.end
