settled transfer of the core in the receive state, for the turn-on run's final amplitude
.include $ROOT/cells/trsw_top.spice

.param f0=2e9
* 0 dBm available from a 50 ohm source, as in the turn-on run
.param arf=0.6325

VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
VCTRL ctrl_src 0 0
RCTRL ctrl_src ctrl 200

* the logic at rest, and the one-shot idle
VFIRE fire_src 0 0
RFIRE fire_src fire 200
VCODE code_src 0 0
RCODE code_src code 200
IBIAS vdd18 ibias 2u

VENV env 0 PWL(0 0 2n 0 12n 1)
BANT ants 0 V = {arf} * v(env) * sin(2 * 3.141592653589793 * {f0} * time)
RANT ants ant 50
RTX tx 0 50
RRX rx 0 50

XOS ctrl fire code code code code code ibias pulse pulse_b vdd18 0 trsw_oneshot
XLSSTART pulse start startb vdd18 vddh 0 trsw_ls
XLSSTROBE pulse_b strobe strobeb vdd18 vddh 0 trsw_ls
XCORE ant tx rx ctrl pulse vdd18 vddh 0 trsw_core

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save rx
tran 1n 34n
wrdata settled_rx.txt rx
.endc
.end
