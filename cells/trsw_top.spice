* trsw_top

* throw and bypass stack with their well junctions
* the junctions are not drawn devices, so they sit beside each drawn cell on its well ports
.subckt trsw_throw_with_wells ANT RF GS GSC GH GHC VDDH VSS
XDRAWN ANT RF GS GSC GH GHC VDDH VSS BS1 BS2 BS3 BS4 DNWS BH1 BH2 BH3 BH4 DNWH trsw_throw
* series p-wells 113 x 15.5 um, deep n-well 119 x 77 um around them
XPWS1 BS1 DNWS trsw_pwell area=1752 edge=257
XPWS2 BS2 DNWS trsw_pwell area=1752 edge=257
XPWS3 BS3 DNWS trsw_pwell area=1752 edge=257
XPWS4 BS4 DNWS trsw_pwell area=1752 edge=257
XSUBS DNWS VSS trsw_dnwell area=9163 edge=392
* shunt p-wells 42.6 x 13 um, deep n-well 48.6 x 67 um around them
XPWH1 BH1 DNWH trsw_pwell area=554 edge=111
XPWH2 BH2 DNWH trsw_pwell area=554 edge=111
XPWH3 BH3 DNWH trsw_pwell area=554 edge=111
XPWH4 BH4 DNWH trsw_pwell area=554 edge=111
XSUBH DNWH VSS trsw_dnwell area=3256 edge=231
.ends

.subckt trsw_bypass_with_wells A B EN VDDH VSS
XDRAWN A B EN VDDH VSS BB1 BB2 BB3 BBV DNWB trsw_bypass
* stack p-wells 7.4 x 19.6 um, follower p-well 11 x 15 um, deep n-well 48.2 x 25.6 um
XPWB1 BB1 DNWB trsw_pwell area=145 edge=54
XPWB2 BB2 DNWB trsw_pwell area=145 edge=54
XPWB3 BB3 DNWB trsw_pwell area=145 edge=54
XPWBV BBV DNWB trsw_pwell area=165 edge=52
XSUBB DNWB VSS trsw_dnwell area=1234 edge=148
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
