settled transfer of the core in each state, and the core with its bypass held on
.include $ROOT/cells/trsw_top.spice

.param f0=2e9
* 0 dBm available from a 50 ohm source, as in the whole-switch run
.param arf=0.6325
.param ctrl_from=1
.param ctrl_to=1
.param bypass=0
.param rf_tx=1
.param rf_ant=0

VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}

* control and one-shot output through the source resistances of the whole-switch run, one control edge at 20 ns
VCTRL ctrl_src 0 PWL(0 {ctrl_from * vdd} 20n {ctrl_from * vdd} 21n {ctrl_to * vdd})
RCTRL ctrl_src ctrl 200
VPULSE pulse_src 0 {bypass * vdd}
RPULSE pulse_src pulse 200

VENV env 0 PWL(0 0 2n 0 12n 1)
BTX txs 0 V = {arf * rf_tx} * v(env) * sin(2 * 3.141592653589793 * {f0} * time)
BANT ants 0 V = {arf * rf_ant} * v(env) * sin(2 * 3.141592653589793 * {f0} * time)
RTX txs tx 50
RANT ants ant 50
RRX rx 0 50

XCORE ant tx rx ctrl pulse vdd18 vddh 0 trsw_core

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save ant rx ctrl xcore.gsc_tx xcore.gsc_rx
+ xcore.xthtx.xdrawn.gs1 xcore.xthtx.xdrawn.gs2 xcore.xthtx.xdrawn.gs3 xcore.xthtx.xdrawn.gs4
+ xcore.xthrx.xdrawn.gs1 xcore.xthrx.xdrawn.gs2 xcore.xthrx.xdrawn.gs3 xcore.xthrx.xdrawn.gs4

* settled transmit state, from its operating point
tran 1n 40n
wrdata settled_tx.txt ant

* settled receive state
alterparam ctrl_from=0
alterparam ctrl_to=0
alterparam rf_tx=0
alterparam rf_ant=1
reset
tran 1n 40n
wrdata settled_rx.txt rx

* bypass held on through a rising and then a falling control edge, no rf
alterparam rf_ant=0
alterparam bypass=1
alterparam ctrl_to=1
reset
tran 0.2n 360n 0 0.5n
wrdata held_tx.txt ctrl xcore.gsc_tx xcore.xthtx.xdrawn.gs1 xcore.xthtx.xdrawn.gs2 xcore.xthtx.xdrawn.gs3
+ xcore.xthtx.xdrawn.gs4
alterparam ctrl_from=1
alterparam ctrl_to=0
reset
tran 0.2n 360n 0 0.5n
wrdata held_rx.txt ctrl xcore.gsc_rx xcore.xthrx.xdrawn.gs1 xcore.xthrx.xdrawn.gs2 xcore.xthrx.xdrawn.gs3
+ xcore.xthrx.xdrawn.gs4
.endc
.end
