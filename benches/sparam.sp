switch s-parameters at 2 GHz in both states, bypass off
.include $ROOT/cells/trsw_top.spice
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}

* control held static through a source resistor, one-shot output held low
.param ctrl_level=1
VCTRL ctrl_src 0 {ctrl_level * vdd}
RCTRL ctrl_src ctrl 1k
VPULSE pulse_src 0 0
RPULSE pulse_src pulse 1k
XCORE ant tx rx ctrl pulse vdd18 vddh 0 trsw_core

* port 1 is the antenna; port 2 is either throw, and the throw left out is terminated in 50 ohm
.param use_tx=1
VP1 ant 0 DC 0 AC 1 portnum 1 z0 50
VP2 port2 0 DC 0 AC 1 portnum 2 z0 50
RSELTX port2 tx {use_tx ? 1e-6 : 1e12}
RSELRX port2 rx {use_tx ? 1e12 : 1e-6}
RTERMTX tx 0 {use_tx ? 1e12 : 50}
RTERMRX rx 0 {use_tx ? 50 : 1e12}
.csparam Rbase=50

.control
set num_threads=1
set wr_singlescale

* transmit state: insertion loss to TX, isolation to RX
sp lin 5 1.8e9 2.2e9
wrs2p tx_on_tx.s2p
alterparam use_tx=0
reset
sp lin 5 1.8e9 2.2e9
wrs2p tx_on_rx.s2p

* receive state: insertion loss to RX, isolation to TX
alterparam ctrl_level=0
reset
sp lin 5 1.8e9 2.2e9
wrs2p rx_on_rx.s2p
alterparam use_tx=1
reset
sp lin 5 1.8e9 2.2e9
wrs2p rx_on_tx.s2p
.endc
.end
