static current after calibration, clock stopped by the logic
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
VCTRL ctrl_src 0 0
RCTRL ctrl_src ctrl 200

* rf ports terminated
RTX tx 0 50
RANT ant 0 50
RRX rx 0 50

XDUT ant tx rx ctrl clk rst_n ibias cal_done code4 code3 code2 code1 code0 cal_err vdd18 vddh 0 trsw_top

.control
set num_threads=1
save cal_done vdd18#branch vddh#branch
tran 1n 9u
meas tran done_at when v(cal_done)=0.9 rise=1
meas tran i18 avg vdd18#branch from=8u to=9u
meas tran ih avg vddh#branch from=8u to=9u
if done_at < 7.5u
  let idd_ua = -1e6 * (i18 + ih)
  let idd18_ua = -1e6 * i18
  let iddh_ua = -1e6 * ih
  print idd_ua idd18_ua iddh_ua
end
.endc
.end
