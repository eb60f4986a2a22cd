input compression at 2 GHz, transmit state
.include $ROOT/cells/trsw_top.spice
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}

* control held high through a source resistor, one-shot output held low
VCTRL ctrl_src 0 {vdd}
RCTRL ctrl_src ctrl 1k
VPULSE pulse_src 0 0
RPULSE pulse_src pulse 1k
XCORE ant tx rx ctrl pulse vdd18 vddh 0 trsw_core

* open-circuit peak of the 50 ohm source, 20 ns a level: 0, 10, 12 and 15 dBm, then 16 to 32 dBm in 2 dB steps
VAMP amp 0 PWL(0 0.6325
+ 20n 0.6325 21n 2.0000 40n 2.0000 41n 2.5179 60n 2.5179 61n 3.5566 80n 3.5566
+ 81n 3.9905 100n 3.9905 101n 5.0238 120n 5.0238 121n 6.3246 140n 6.3246
+ 141n 7.9621 160n 7.9621 161n 10.024 180n 10.024 181n 12.619 200n 12.619
+ 201n 15.887 220n 15.887 221n 20.000 240n 20.000 241n 25.179 260n 25.179)
BSRC src 0 V = v(amp) * sin(2 * pi * 2e9 * time)
RSRC src tx 50
RANT ant 0 50
RRX rx 0 50

* junction reference: a bypass device with its body ramped into forward bias over the run,
* so that the post script can turn a forward voltage into a current
VREFB refb 0 PWL(0 0 260n 0.9)
VREFS refs 0 0
VREFD refd 0 0
XREF refd 0 refs refb sky130_fd_pr__nfet_g5v0d10v5 W=70 L=0.5 nf=4 ad=10.15 as=15.23 pd=71.16 ps=106.74


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save amp ant refb VREFS#branch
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
tran 15p 260n 0 15p
wrdata compression.txt amp ant refb VREFS#branch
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
.endc
.end
