turn-on of the core with the one-shot at the calibrated code, from a settled state
.include $ROOT/cells/trsw_top.spice

.param f0=2e9
* 0 dBm available from a 50 ohm source, as in the whole-switch run
.param arf=0.6325
* the code is the one that the whole-switch run settled on at this corner
.param code=16
* control level before the first edge at 40 ns, and the delay of a second edge back (none when
* it lies past the end of the run)
.param initial=1
.param second=1
* rf from the transmit port to the antenna (1), or from the antenna to the receive port (0)
.param rf_tx=0
.param stop=460n
.csparam stop_time={stop}

VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd18 ibias 2u

VCTRL ctrl_src 0 PWL(0 {initial * vdd} 40n {initial * vdd} 41n {(1 - initial) * vdd}
+ {40n + second} {(1 - initial) * vdd} {41n + second} {initial * vdd})
RCTRL ctrl_src ctrl 200

* the logic at rest after calibration
VFIRE fire_src 0 0
RFIRE fire_src fire 200
VCODE4 code4_src 0 {floor(code / 16) * vdd}
VCODE3 code3_src 0 {(floor(code / 8) - 2 * floor(code / 16)) * vdd}
VCODE2 code2_src 0 {(floor(code / 4) - 2 * floor(code / 8)) * vdd}
VCODE1 code1_src 0 {(floor(code / 2) - 2 * floor(code / 4)) * vdd}
VCODE0 code0_src 0 {(code - 2 * floor(code / 2)) * vdd}
RCODE4 code4_src code4 200
RCODE3 code3_src code3 200
RCODE2 code2_src code2 200
RCODE1 code1_src code1 200
RCODE0 code0_src code0 200

VENV env 0 PWL(0 0 2n 0 12n 1)
BTX txs 0 V = {arf * rf_tx} * v(env) * sin(2 * 3.141592653589793 * {f0} * time)
BANT ants 0 V = {arf * (1 - rf_tx)} * v(env) * sin(2 * 3.141592653589793 * {f0} * time)
RTX txs tx 50
RANT ants ant 50
RRX rx 0 50

* one-shot, its start and strobe level shifters, and the core, as in the top level; the replica,
* held by the logic after calibration, is left out
XOS ctrl fire code4 code3 code2 code1 code0 ibias pulse pulse_b vdd18 0 trsw_oneshot
XLSSTART pulse start startb vdd18 vddh 0 trsw_ls
XLSSTROBE pulse_b strobe strobeb vdd18 vddh 0 trsw_ls
XCORE ant tx rx ctrl pulse vdd18 vddh 0 trsw_core

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save ctrl pulse ant rx xcore.gsc_tx xcore.gsc_rx
tran 1n $&stop_time
wrdata edges.txt ctrl pulse ant rx xcore.gsc_tx xcore.gsc_rx
.endc
.end
