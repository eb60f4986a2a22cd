switch core state with VDD18 absent and VDDH up
.include $ROOT/cells/trsw_top.spice

* every 1.8 V output of the macro rests at 0 V without VDD18, so the core's inputs are held at 0
VDDH vddh 0 PWL(0 0 1u {vddh})
RCTRL ctrl 0 1k
RPULSE pulse 0 1k
RTX tx 0 50
RANT ant 0 50
RRX rx 0 50

XCORE ant tx rx ctrl pulse 0 vddh 0 trsw_core

.control
set num_threads=1
save vddh xcore.ctrl_h xcore.ctrl_hb xcore.en
tran 1n 3u
meas tran vh find v(vddh) at=3u
meas tran tx_gate find v(xcore.ctrl_h) at=3u
meas tran rx_gate find v(xcore.ctrl_hb) at=3u
meas tran bypass_en find v(xcore.en) at=3u
let rx_selected = (rx_gate gt 0.9 * vh) * (tx_gate lt 0.1 * vh) * (bypass_en lt 0.1 * vh)
print rx_selected
.endc
.end
