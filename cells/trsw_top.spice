* trsw_top

* throw and bypass stack with their well junctions
* the junctions are not drawn devices, so they sit beside each drawn cell on its well ports
.subckt trsw_throw_with_wells ANT RF GS GSC GH GHC VDDH VSS
XDRAWN ANT RF GS GSC GH GHC VDDH VSS BS1 BS2 BS3 BS4 DNWS BH1 BH2 BH3 BH4 DNWH trsw_throw
* drawn series p-wells and the n-region outline of their deep n-well
XPWS1 BS1 DNWS trsw_pwell area=1461.7 edge=218.3
XPWS2 BS2 DNWS trsw_pwell area=1461.7 edge=218.3
XPWS3 BS3 DNWS trsw_pwell area=1461.7 edge=218.3
XPWS4 BS4 DNWS trsw_pwell area=1461.7 edge=218.3
XSUBS DNWS VSS trsw_dnwell area=7351.5 edge=345.5
* drawn shunt p-wells and their deep n-well
XPWH1 BH1 DNWH trsw_pwell area=406.8 edge=88.2
XPWH2 BH2 DNWH trsw_pwell area=406.8 edge=88.2
XPWH3 BH3 DNWH trsw_pwell area=406.8 edge=88.2
XPWH4 BH4 DNWH trsw_pwell area=406.8 edge=88.2
XSUBH DNWH VSS trsw_dnwell area=2208.7 edge=197.4
.ends

.subckt trsw_bypass_with_wells A B EN VDDH VSS
XDRAWN A B EN VDDH VSS BB1 BB2 BB3 BBV DNWB trsw_bypass
* drawn stack and follower p-wells and their deep n-well
XPWB1 BB1 DNWB trsw_pwell area=150.6 edge=57.5
XPWB2 BB2 DNWB trsw_pwell area=150.6 edge=57.5
XPWB3 BB3 DNWB trsw_pwell area=150.6 edge=57.5
XPWBV BBV DNWB trsw_pwell area=147.9 edge=49.3
XSUBB DNWB VSS trsw_dnwell area=1244.4 edge=146.3
.ends

.subckt trsw_core ANT TX RX CTRL PULSE VDD18 VDDH VSS

* control and bypass level shifters
XLSCTRL CTRL CTRL_H CTRL_HB VDD18 VDDH VSS trsw_ls
XLSBYP PULSE EN ENB VDD18 VDDH VSS trsw_ls

* transmit throw, on while CTRL is high
XTHTX ANT TX CTRL_H GSC_TX CTRL_HB GHC_TX VDDH VSS trsw_throw_with_wells
XBYSTX CTRL_H GSC_TX EN VDDH VSS trsw_bypass_with_wells
XBYHTX CTRL_HB GHC_TX EN VDDH VSS trsw_bypass_with_wells

* receive throw, on while CTRL is low
XTHRX ANT RX CTRL_HB GSC_RX CTRL_H GHC_RX VDDH VSS trsw_throw_with_wells
XBYSRX CTRL_HB GSC_RX EN VDDH VSS trsw_bypass_with_wells
XBYHRX CTRL_H GHC_RX EN VDDH VSS trsw_bypass_with_wells
.ends

.subckt trsw_calibrator CTRL CLK RST_N IBIAS PULSE CAL_DONE CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1
+ CAL_CODE0 CAL_ERR VDD18 VDDH VSS

* one-shot and replica
XOS CTRL FIRE CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 IBIAS PULSE PULSE_B VDD18 VSS trsw_oneshot
XLSSTART PULSE START STARTB VDD18 VDDH VSS trsw_ls
XLSSTROBE PULSE_B STROBE STROBEB VDD18 VDDH VSS trsw_ls
XREP START STROBE HOLD_N REF_EN DECIDE VALID VDDH VDD18 VSS trsw_replica

* input cells of the logic
XICLK CLK VSS VSS VDD18 VDD18 CLK_L sky130_fd_sc_hd__buf_1
XIRST RST_N VSS VSS VDD18 VDD18 RST_N_L sky130_fd_sc_hd__buf_1
XICTRL CTRL VSS VSS VDD18 VDD18 CTRL_L sky130_fd_sc_hd__buf_1
XIDECIDE DECIDE VSS VSS VDD18 VDD18 DECIDE_L sky130_fd_sc_hd__buf_1
XIVALID VALID VSS VSS VDD18 VDD18 VALID_L sky130_fd_sc_hd__buf_1
XIPULSE PULSE VSS VSS VDD18 VDD18 PULSE_L sky130_fd_sc_hd__buf_1

* calibration logic
* the logic model (trsw_cal_logic, d_cosim) is defined by the deck, because its compiled image
* lives in the build folder. one threshold, because a sample between two would pass through
* unknown, and the logic simulator counts 0 to x and x to 1 as two clock edges
AIN [CLK_L RST_N_L CTRL_L DECIDE_L VALID_L PULSE_L] [CLK_D RST_N_D CTRL_D DECIDE_D VALID_D PULSE_D] trsw_sense
ACAL [CLK_D RST_N_D CTRL_D DECIDE_D VALID_D PULSE_D]
+ [FIRE_D HOLD_N_D REF_EN_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D DONE_D ERR_D] trsw_cal_logic
AOUT [FIRE_D HOLD_N_D REF_EN_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D DONE_D ERR_D]
+ [FIRE_L HOLD_N_L REF_EN_L CODE4_L CODE3_L CODE2_L CODE1_L CODE0_L DONE_L ERR_L] trsw_drive
.model trsw_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model trsw_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output cells of the logic
* the bridges drive only these inputs, so every analog block sees a real driver
XOFIRE FIRE_L VSS VSS VDD18 VDD18 FIRE sky130_fd_sc_hd__buf_2
XOHOLD HOLD_N_L VSS VSS VDD18 VDD18 HOLD_N sky130_fd_sc_hd__buf_2
XOREF REF_EN_L VSS VSS VDD18 VDD18 REF_EN sky130_fd_sc_hd__buf_2
XOCODE4 CODE4_L VSS VSS VDD18 VDD18 CAL_CODE4 sky130_fd_sc_hd__buf_2
XOCODE3 CODE3_L VSS VSS VDD18 VDD18 CAL_CODE3 sky130_fd_sc_hd__buf_2
XOCODE2 CODE2_L VSS VSS VDD18 VDD18 CAL_CODE2 sky130_fd_sc_hd__buf_2
XOCODE1 CODE1_L VSS VSS VDD18 VDD18 CAL_CODE1 sky130_fd_sc_hd__buf_2
XOCODE0 CODE0_L VSS VSS VDD18 VDD18 CAL_CODE0 sky130_fd_sc_hd__buf_2
XODONE DONE_L VSS VSS VDD18 VDD18 CAL_DONE sky130_fd_sc_hd__buf_2
XOERR ERR_L VSS VSS VDD18 VDD18 CAL_ERR sky130_fd_sc_hd__buf_2

* estimated wire loads of the logic outputs
CWFIRE FIRE VSS 5f
CWHOLD HOLD_N VSS 5f
CWREF REF_EN VSS 5f
CWCODE4 CAL_CODE4 VSS 10f
CWCODE3 CAL_CODE3 VSS 10f
CWCODE2 CAL_CODE2 VSS 10f
CWCODE1 CAL_CODE1 VSS 10f
CWCODE0 CAL_CODE0 VSS 10f
.ends

.subckt trsw_top ANT TX RX CTRL CLK RST_N IBIAS CAL_DONE CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 CAL_ERR
+ VDD18 VDDH VSS
XCORE ANT TX RX CTRL PULSE VDD18 VDDH VSS trsw_core
XCAL CTRL CLK RST_N IBIAS PULSE CAL_DONE CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 CAL_ERR VDD18 VDDH VSS
+ trsw_calibrator
.ends
