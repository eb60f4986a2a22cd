static current and supply charge per control edge after calibration, clock stopped by the logic
.include $ROOT/cells/trsw_top.spice

.param trst=300n

.model trsw_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trsw_cal.vvp"]

* supplies up before reset release; IBIAS is drawn from the VDD18 source, so it is counted
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd18 ibias 2u

* the bench clock keeps running; the logic gates its own clock after CAL_DONE
VCLK clk_src 0 PULSE(0 {vdd} 37n 1n 1n 49n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 {trst} 0 {trst+2n} {vdd})
RRST rst_src rst_n 1k

* control held low through calibration, then four edges 1 us apart, ending low as it began
VCTRL ctrl_src 0 PWL(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0)
RCTRL ctrl_src ctrl 200

* rf ports terminated
RTX tx 0 50
RANT ant 0 50
RRX rx 0 50

XDUT ant tx rx ctrl clk rst_n ibias cal_done code4 code3 code2 code1 code0 cal_err vdd18 vddh 0 trsw_top

.control
set num_threads=1
* the logic's bridges make ngspice cut trtol to 1 for the whole circuit; xtrtol keeps the analog
* truncation error at the level of the other benches
option xtrtol=7
option klu
save cal_done vdd18#branch vddh#branch
tran 2n 15u 0 2n
let done_at = -1
meas tran done_at when v(cal_done)=0.9 rise=1

* the gates take microseconds to settle through their common resistors, so the idle current is read
* 6 us after the last edge, and the edges' charge is counted to the end less that current
let i18 = 0
let ih = 0
meas tran i18 avg vdd18#branch from=14u to=15u
meas tran ih avg vddh#branch from=14u to=15u
let q18 = 0
let qh = 0
meas tran q18 integ vdd18#branch from=4.9u to=15u
meas tran qh integ vddh#branch from=4.9u to=15u
if done_at > 0 & done_at < 4.5u & i18 < 0 & ih < 0 & q18 < 0 & qh < 0
  let idd_ua = -1e6 * (i18 + ih)
  let idd18_ua = -1e6 * i18
  let iddh_ua = -1e6 * ih
  print idd_ua idd18_ua iddh_ua
  let edge18_pc = -1e12 * (q18 - i18 * 10.1e-6) / 4
  let edgeh_pc = -1e12 * (qh - ih * 10.1e-6) / 4
  let edge_charge_pc = edge18_pc + edgeh_pc
  print edge_charge_pc edge18_pc edgeh_pc
end
.endc
.end
