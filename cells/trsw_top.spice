* trsw_top

.subckt trsw_core ANT TX RX CTRL PULSE VDD18 VDDH VSS

* control and bypass level shifters
XLSCTRL CTRL CTRL_H CTRL_HB VDD18 VDDH VSS trsw_ls
XLSBYP PULSE EN ENB VDD18 VDDH VSS trsw_ls

* transmit throw, on while CTRL is high
XTHTX ANT TX CTRL_H GSC_TX CTRL_HB GHC_TX VDDH VSS trsw_throw
XBYSTX CTRL_H GSC_TX EN VDDH VSS trsw_bypass
XBYHTX CTRL_HB GHC_TX EN VDDH VSS trsw_bypass

* receive throw, on while CTRL is low
XTHRX ANT RX CTRL_HB GSC_RX CTRL_H GHC_RX VDDH VSS trsw_throw
XBYSRX CTRL_HB GSC_RX EN VDDH VSS trsw_bypass
XBYHRX CTRL_H GHC_RX EN VDDH VSS trsw_bypass
.ends

.subckt trsw_top ANT TX RX CTRL CLK RST_N IBIAS CAL_DONE CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 CAL_ERR
+ VDD18 VDDH VSS

XCORE ANT TX RX CTRL PULSE VDD18 VDDH VSS trsw_core

* one-shot and replica
XOS CTRL FIRE CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 IBIAS PULSE PULSE_B VDD18 VSS trsw_oneshot
XLSSTART PULSE START STARTB VDD18 VDDH VSS trsw_ls
XLSSTROBE PULSE_B STROBE STROBEB VDD18 VDDH VSS trsw_ls
XREP START STROBE HOLD_N REF_EN DECIDE VALID VDDH VDD18 VSS trsw_replica

* calibration logic
* the logic model (trsw_cal_logic, d_cosim) is defined by the deck, because its
* compiled image lives in the build folder
AIN [CLK RST_N CTRL DECIDE VALID PULSE] [CLK_D RST_N_D CTRL_D DECIDE_D VALID_D PULSE_D] trsw_sense
ACAL [CLK_D RST_N_D CTRL_D DECIDE_D VALID_D PULSE_D]
+ [FIRE_D HOLD_N_D REF_EN_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D DONE_D ERR_D] trsw_cal_logic
AOUT [FIRE_D HOLD_N_D REF_EN_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D DONE_D ERR_D]
+ [FIRE HOLD_N REF_EN CAL_CODE4 CAL_CODE3 CAL_CODE2 CAL_CODE1 CAL_CODE0 CAL_DONE CAL_ERR] trsw_drive
.model trsw_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model trsw_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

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
