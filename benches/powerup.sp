whole switch from power-up: supplies ramped from 0 V, calibration, then a control edge
.include $ROOT/cells/trsw_top.spice

* supply ramp starts, reset release, control edge and end of run; the runner sets them
.param t18=10n
.param th=510n
.param trst=1.56u
.param tedge=7.56u
.param stop=7.86u
.csparam stop_time={stop}

.model trsw_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trsw_cal.vvp"]

* supplies in 50 ns each; IBIAS is drawn from VDD18, so it rises with it
VDD18 vdd18 0 PWL(0 0 {t18} 0 {t18+50n} {vdd})
VDDH vddh 0 PWL(0 0 {th} 0 {th+50n} {vddh})
IBIAS vdd18 ibias PWL(0 0 {t18} 0 {t18+50n} 2u)

* clock, reset and control from the radio's own 1.8 V cells
VCLK clk_src 0 PULSE(0 {vdd} {t18+137n} 1n 1n 49n 100n)
VRST rst_src 0 PWL(0 0 {trst} 0 {trst+1n} {vdd})
* control low through calibration, then one edge once the one-shot has settled
VCTRL ctrl_src 0 PWL(0 0 {tedge} 0 {tedge+1n} {vdd})
XBCLK clk_src 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2
XBRST rst_src 0 0 vdd18 vdd18 rst_n sky130_fd_sc_hd__buf_2
XBCTRL ctrl_src 0 0 vdd18 vdd18 ctrl sky130_fd_sc_hd__buf_2

RTX tx 0 50
RANT ant 0 50
RRX rx 0 50

XDUT ant tx rx ctrl clk rst_n ibias cal_done code4 code3 code2 code1 code0 cal_err vdd18 vddh 0 trsw_top

* two copies of the one-shot with their level shifter loads and bias sources, one at the settled
* code and one at the code below it, so that both widths come from the same power-up
IBIASSAME vdd18 ibias_same PWL(0 0 {t18} 0 {t18+50n} 2u)
XOSSAME ctrl 0 code4 code3 code2 code1 code0 ibias_same pulse_same pulse_same_b vdd18 0 trsw_oneshot
XLSSAMESTART pulse_same same_start same_startb vdd18 vddh 0 trsw_ls
XLSSAMESTROBE pulse_same_b same_strobe same_strobeb vdd18 vddh 0 trsw_ls
XLSSAMEBYP pulse_same same_en same_enb vdd18 vddh 0 trsw_ls

* the code below is worked out from the settled code's pins, and saturates at 0
BCODE below_src 0 V = max(0, (v(code4) > v(vdd18) / 2 ? 16 : 0) + (v(code3) > v(vdd18) / 2 ? 8 : 0)
+ + (v(code2) > v(vdd18) / 2 ? 4 : 0) + (v(code1) > v(vdd18) / 2 ? 2 : 0) + (v(code0) > v(vdd18) / 2 ? 1 : 0) - 1)
BBELOW4 below4_src 0 V = v(vdd18) * (floor(v(below_src) / 16 + 0.01) - 2 * floor(v(below_src) / 32 + 0.01))
BBELOW3 below3_src 0 V = v(vdd18) * (floor(v(below_src) / 8 + 0.01) - 2 * floor(v(below_src) / 16 + 0.01))
BBELOW2 below2_src 0 V = v(vdd18) * (floor(v(below_src) / 4 + 0.01) - 2 * floor(v(below_src) / 8 + 0.01))
BBELOW1 below1_src 0 V = v(vdd18) * (floor(v(below_src) / 2 + 0.01) - 2 * floor(v(below_src) / 4 + 0.01))
BBELOW0 below0_src 0 V = v(vdd18) * (floor(v(below_src) + 0.01) - 2 * floor(v(below_src) / 2 + 0.01))
RBELOW4 below4_src below4 200
RBELOW3 below3_src below3 200
RBELOW2 below2_src below2 200
RBELOW1 below1_src below1 200
RBELOW0 below0_src below0 200
IBIASBELOW vdd18 ibias_below PWL(0 0 {t18} 0 {t18+50n} 2u)
XOSBELOW ctrl 0 below4 below3 below2 below1 below0 ibias_below pulse_below pulse_below_b vdd18 0 trsw_oneshot
XLSBELOWSTART pulse_below below_start below_startb vdd18 vddh 0 trsw_ls
XLSBELOWSTROBE pulse_below_b below_strobe below_strobeb vdd18 vddh 0 trsw_ls
XLSBELOWBYP pulse_below below_en below_enb vdd18 vddh 0 trsw_ls

.control
set num_threads=1
* trtol stays at 1, where the logic's bridges put it. with xtrtol=7 the width moved by 0.5 ns
* between maximum steps of 0.1 and 0.5 ns, and at 1 it stays within 0.02 ns
option klu
save vdd18 vddh clk rst_n ctrl cal_done cal_err code4 code3 code2 code1 code0 xdut.pulse xdut.xcal.start
+ xdut.xcal.xrep.rep xdut.xcal.xos.pbias pulse_same pulse_below below_src
tran 0.1n $&stop_time 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata powerup.txt vdd18 vddh clk rst_n ctrl cal_done cal_err code4 code3 code2 code1 code0 xdut.pulse
+ xdut.xcal.start xdut.xcal.xrep.rep xdut.xcal.xos.pbias pulse_same pulse_below below_src
.endc
.end
