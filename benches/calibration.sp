start-up calibration of the one-shot against the replica
.model trsw_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trsw_cal.vvp"]
* one threshold, because a sample between two would pass through unknown, and Icarus counts 0 to x
* and x to 1 as two clock edges
.model trsw_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model trsw_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd18 ibias 2u

* clock, reset and control through source resistors, control held low
VCLK clk_src 0 PULSE(0 {vdd} 37n 1n 1n 49n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 300n 0 302n {vdd})
RRST rst_src rst_n 1k
RCTRL ctrl 0 1k

* one-shot, its three level shifters and the replica, wired as in the top level
XOS ctrl fire code4 code3 code2 code1 code0 ibias pulse pulse_b vdd18 0 trsw_oneshot
XLSBYP pulse en enb vdd18 vddh 0 trsw_ls
XLSSTART pulse start startb vdd18 vddh 0 trsw_ls
XLSSTROBE pulse_b strobe strobeb vdd18 vddh 0 trsw_ls
XREP start strobe hold_n ref_en decide valid vddh vdd18 0 trsw_replica

* the bypass level shifter drives four bypass gate networks
CBYP en 0 200f

* calibration logic
AIN [clk rst_n ctrl decide valid pulse] [clk_d rst_n_d ctrl_d decide_d valid_d pulse_d] trsw_sense
ACAL [clk_d rst_n_d ctrl_d decide_d valid_d pulse_d]
+ [fire_d hold_n_d ref_en_d code4_d code3_d code2_d code1_d code0_d done_d err_d] trsw_cal_logic
AOUT [fire_d hold_n_d ref_en_d code4_d code3_d code2_d code1_d code0_d done_d err_d]
+ [fire hold_n ref_en code4 code3 code2 code1 code0 cal_done cal_err] trsw_drive

* wire loads of the logic outputs
CWFIRE fire 0 5f
CWHOLD hold_n 0 5f
CWREF ref_en 0 5f
CWCODE4 code4 0 10f
CWCODE3 code3 0 10f
CWCODE2 code2 0 10f
CWCODE1 code1 0 10f
CWCODE0 code0 0 10f
CWDONE cal_done 0 5f
CWERR cal_err 0 5f

.control
set num_threads=1
save clk rst_n pulse start xrep.rep cal_done cal_err code4 code3 code2 code1 code0 vdd18 vddh
tran 0.1n 7.5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata calibration.txt clk rst_n pulse start xrep.rep cal_done cal_err code4 code3 code2 code1 code0 vdd18 vddh
.endc
.end
