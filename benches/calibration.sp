start-up calibration of the one-shot against the replica
.include $ROOT/cells/trsw_top.spice
.model trsw_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trsw_cal.vvp"]

VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd18 ibias 2u

* clock, reset and control through source resistors, control held low
VCLK clk_src 0 PULSE(0 {vdd} 37n 1n 1n 49n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 300n 0 302n {vdd})
RRST rst_src rst_n 1k
RCTRL ctrl 0 1k

* one-shot, replica and logic as in the top level, and the bypass level shifter that the pulse also drives
XCAL ctrl clk rst_n ibias pulse cal_done code4 code3 code2 code1 code0 cal_err vdd18 vddh 0 trsw_calibrator
XLSBYP pulse en enb vdd18 vddh 0 trsw_ls

* the bypass level shifter drives four bypass gate networks
CBYP en 0 200f

.control
set num_threads=1
save clk rst_n pulse xcal.start xcal.xrep.rep cal_done cal_err code4 code3 code2 code1 code0 vdd18 vddh
tran 0.1n 7.5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata calibration.txt clk rst_n pulse xcal.start xcal.xrep.rep cal_done cal_err code4 code3 code2 code1 code0 vdd18 vddh
.endc
.end
