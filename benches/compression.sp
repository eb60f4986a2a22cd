input compression at 2 GHz, transmit state, one level held from settled bias
.include $ROOT/cells/trsw_top.spice
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}

* control held high through a source resistor, one-shot output held low
VCTRL ctrl_src 0 {vdd}
RCTRL ctrl_src ctrl 1k
VPULSE pulse_src 0 0
RPULSE pulse_src pulse 1k
XCORE ant tx rx ctrl pulse vdd18 vddh 0 trsw_core

* tone from a 50 ohm source at full level from its first peak, where the stored start was taken
.param level_dbm=20
VAMP amp 0 {sqrt(0.4 * pow(10, level_dbm / 10))}
BSRC src 0 V = v(amp) * cos(2 * pi * 2e9 * time)
RSRC src tx 50
RANT ant 0 50
RRX rx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 ps steps, as in the stack bench
option klu
set hold = 550n
save amp ant
+ xcore.xbystx.xdrawn.gb1 xcore.xbystx.xdrawn.gb2 xcore.xbystx.xdrawn.gb3 xcore.xbyhtx.xdrawn.gb1 xcore.xbyhtx.xdrawn.gb2 xcore.xbyhtx.xdrawn.gb3
+ xcore.xbysrx.xdrawn.gb1 xcore.xbysrx.xdrawn.gb2 xcore.xbysrx.xdrawn.gb3 xcore.xbyhrx.xdrawn.gb1 xcore.xbyhrx.xdrawn.gb2 xcore.xbyhrx.xdrawn.gb3
+ xcore.xbystx.xdrawn.x0 xcore.xbystx.xdrawn.x1 xcore.xbystx.xdrawn.x2 xcore.gsc_tx
+ xcore.xbystx.bb1 xcore.xbystx.bb2 xcore.xbystx.bb3 xcore.xbystx.bbv xcore.xbystx.dnwb
+ xcore.xbyhtx.xdrawn.x0 xcore.xbyhtx.xdrawn.x1 xcore.xbyhtx.xdrawn.x2 xcore.ghc_tx
+ xcore.xbyhtx.bb1 xcore.xbyhtx.bb2 xcore.xbyhtx.bb3 xcore.xbyhtx.bbv xcore.xbyhtx.dnwb
+ xcore.xbysrx.xdrawn.x0 xcore.xbysrx.xdrawn.x1 xcore.xbysrx.xdrawn.x2 xcore.gsc_rx
+ xcore.xbysrx.bb1 xcore.xbysrx.bb2 xcore.xbysrx.bb3 xcore.xbysrx.bbv xcore.xbysrx.dnwb
+ xcore.xbyhrx.xdrawn.x0 xcore.xbyhrx.xdrawn.x1 xcore.xbyhrx.xdrawn.x2 xcore.ghc_rx
+ xcore.xbyhrx.bb1 xcore.xbyhrx.bb2 xcore.xbyhrx.bb3 xcore.xbyhrx.bbv xcore.xbyhrx.dnwb
+ xcore.xthtx.bs1 xcore.xthtx.bs2 xcore.xthtx.bs3 xcore.xthtx.bs4 xcore.xthtx.dnws
+ xcore.xthtx.bh1 xcore.xthtx.bh2 xcore.xthtx.bh3 xcore.xthtx.bh4 xcore.xthtx.dnwh
+ xcore.xthrx.bs1 xcore.xthrx.bs2 xcore.xthrx.bs3 xcore.xthrx.bs4 xcore.xthrx.dnws
+ xcore.xthrx.bh1 xcore.xthrx.bh2 xcore.xthrx.bh3 xcore.xthrx.bh4 xcore.xthrx.dnwh
+ tx xcore.xthrx.xdrawn.ns1 xcore.xthrx.xdrawn.ns2 xcore.xthrx.xdrawn.ns3 rx
+ xcore.xthtx.xdrawn.nh1 xcore.xthtx.xdrawn.nh2 xcore.xthtx.xdrawn.nh3
tran 15p $hold 0 15p
wrdata held.txt amp ant
+ xcore.xbystx.xdrawn.gb1 xcore.xbystx.xdrawn.gb2 xcore.xbystx.xdrawn.gb3 xcore.xbyhtx.xdrawn.gb1 xcore.xbyhtx.xdrawn.gb2 xcore.xbyhtx.xdrawn.gb3
+ xcore.xbysrx.xdrawn.gb1 xcore.xbysrx.xdrawn.gb2 xcore.xbysrx.xdrawn.gb3 xcore.xbyhrx.xdrawn.gb1 xcore.xbyhrx.xdrawn.gb2 xcore.xbyhrx.xdrawn.gb3
+ xcore.xbystx.xdrawn.x0 xcore.xbystx.xdrawn.x1 xcore.xbystx.xdrawn.x2 xcore.gsc_tx
+ xcore.xbystx.bb1 xcore.xbystx.bb2 xcore.xbystx.bb3 xcore.xbystx.bbv xcore.xbystx.dnwb
+ xcore.xbyhtx.xdrawn.x0 xcore.xbyhtx.xdrawn.x1 xcore.xbyhtx.xdrawn.x2 xcore.ghc_tx
+ xcore.xbyhtx.bb1 xcore.xbyhtx.bb2 xcore.xbyhtx.bb3 xcore.xbyhtx.bbv xcore.xbyhtx.dnwb
+ xcore.xbysrx.xdrawn.x0 xcore.xbysrx.xdrawn.x1 xcore.xbysrx.xdrawn.x2 xcore.gsc_rx
+ xcore.xbysrx.bb1 xcore.xbysrx.bb2 xcore.xbysrx.bb3 xcore.xbysrx.bbv xcore.xbysrx.dnwb
+ xcore.xbyhrx.xdrawn.x0 xcore.xbyhrx.xdrawn.x1 xcore.xbyhrx.xdrawn.x2 xcore.ghc_rx
+ xcore.xbyhrx.bb1 xcore.xbyhrx.bb2 xcore.xbyhrx.bb3 xcore.xbyhrx.bbv xcore.xbyhrx.dnwb
+ xcore.xthtx.bs1 xcore.xthtx.bs2 xcore.xthtx.bs3 xcore.xthtx.bs4 xcore.xthtx.dnws
+ xcore.xthtx.bh1 xcore.xthtx.bh2 xcore.xthtx.bh3 xcore.xthtx.bh4 xcore.xthtx.dnwh
+ xcore.xthrx.bs1 xcore.xthrx.bs2 xcore.xthrx.bs3 xcore.xthrx.bs4 xcore.xthrx.dnws
+ xcore.xthrx.bh1 xcore.xthrx.bh2 xcore.xthrx.bh3 xcore.xthrx.bh4 xcore.xthrx.dnwh
+ tx xcore.xthrx.xdrawn.ns1 xcore.xthrx.xdrawn.ns2 xcore.xthrx.xdrawn.ns3 rx
+ xcore.xthtx.xdrawn.nh1 xcore.xthtx.xdrawn.nh2 xcore.xthtx.xdrawn.nh3
.endc
.end
