off-stack device voltages at 2 GHz, transmit state, one level held from settled bias
.include $ROOT/cells/trsw_top.spice
VDDH vddh 0 {vddh}

* gate drives and bypass enable through 1k: transmit throw on, bypass off
VON on_src 0 {vddh}
VOFF off_src 0 0
RGSTX on_src gs_tx 1k
RGHTX off_src gh_tx 1k
RGSRX off_src gs_rx 1k
RGHRX on_src gh_rx 1k
REN off_src en 1k

XTX ant tx gs_tx gsc_tx gh_tx ghc_tx vddh 0 trsw_throw_with_wells
XRX ant rx gs_rx gsc_rx gh_rx ghc_rx vddh 0 trsw_throw_with_wells
XBSTX gs_tx gsc_tx en vddh 0 trsw_bypass_with_wells
XBHTX gh_tx ghc_tx en vddh 0 trsw_bypass_with_wells
XBSRX gs_rx gsc_rx en vddh 0 trsw_bypass_with_wells
XBHRX gh_rx ghc_rx en vddh 0 trsw_bypass_with_wells

* tone from a 50 ohm source at full level from its first peak, where the stored start was taken
.param level_dbm=20
VAMP amp 0 {sqrt(0.4 * pow(10, level_dbm / 10))}
BSRC src 0 V = v(amp) * cos(2 * pi * 2e9 * time)
RSRC src tx 50
RANT ant 0 50
RRX rx 0 50

* threshold references at 0.1 V drain and 0.1 uA per square, their bodies swept afterwards
VGREF gref 0 0
VBREF bref 0 0
VDSER dser 0 0.1
VDSHU dshu 0 0.1
XREFS dser gref 0 bref sky130_fd_pr__nfet_g5v0d10v5 W=1250 L=0.5 nf=100 ad=181.25 as=184.875 pd=1279 ps=1304.58
XREFH dshu gref 0 bref sky130_fd_pr__nfet_g5v0d10v5 W=360 L=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 15 ps steps, because at 25 ps and over the off common gate nodes wander by about 10 mV over
* hundreds of nanoseconds, more than the drift being judged
option klu
set hold = 550n
save amp ant tx rx bref gref vdser#branch vdshu#branch xrx.xdrawn.gs1 xrx.xdrawn.gs2 xrx.xdrawn.gs3 xrx.xdrawn.gs4 xrx.xdrawn.ns1 xrx.xdrawn.ns2
+ xrx.xdrawn.ns3 xtx.xdrawn.gh1 xtx.xdrawn.gh2 xtx.xdrawn.gh3 xtx.xdrawn.gh4 xtx.xdrawn.nh1 xtx.xdrawn.nh2
+ xtx.xdrawn.nh3 gsc_tx ghc_tx gsc_rx ghc_rx
+ xtx.bs1 xtx.bs2 xtx.bs3 xtx.bs4 xtx.dnws xtx.bh1 xtx.bh2 xtx.bh3 xtx.bh4 xtx.dnwh
+ xrx.bs1 xrx.bs2 xrx.bs3 xrx.bs4 xrx.dnws xrx.bh1 xrx.bh2 xrx.bh3 xrx.bh4 xrx.dnwh
+ xbstx.bb1 xbstx.bb2 xbstx.bb3 xbstx.bbv xbstx.dnwb xbhtx.bb1 xbhtx.bb2 xbhtx.bb3 xbhtx.bbv xbhtx.dnwb
+ xbsrx.bb1 xbsrx.bb2 xbsrx.bb3 xbsrx.bbv xbsrx.dnwb xbhrx.bb1 xbhrx.bb2 xbhrx.bb3 xbhrx.bbv xbhrx.dnwb
tran 15p $hold 0 15p
wrdata held.txt amp ant tx rx xrx.xdrawn.gs1 xrx.xdrawn.gs2 xrx.xdrawn.gs3 xrx.xdrawn.gs4 xrx.xdrawn.ns1 xrx.xdrawn.ns2
+ xrx.xdrawn.ns3 xtx.xdrawn.gh1 xtx.xdrawn.gh2 xtx.xdrawn.gh3 xtx.xdrawn.gh4 xtx.xdrawn.nh1 xtx.xdrawn.nh2
+ xtx.xdrawn.nh3 gsc_tx ghc_tx gsc_rx ghc_rx
+ xtx.bs1 xtx.bs2 xtx.bs3 xtx.bs4 xtx.dnws xtx.bh1 xtx.bh2 xtx.bh3 xtx.bh4 xtx.dnwh
+ xrx.bs1 xrx.bs2 xrx.bs3 xrx.bs4 xrx.dnws xrx.bh1 xrx.bh2 xrx.bh3 xrx.bh4 xrx.dnwh
+ xbstx.bb1 xbstx.bb2 xbstx.bb3 xbstx.bbv xbstx.dnwb xbhtx.bb1 xbhtx.bb2 xbhtx.bb3 xbhtx.bbv xbhtx.dnwb
+ xbsrx.bb1 xbsrx.bb2 xbsrx.bb3 xbsrx.bbv xbsrx.dnwb xbhrx.bb1 xbhrx.bb2 xbhrx.bb3 xbhrx.bbv xbhrx.dnwb

* threshold of each reference against body bias
dc VGREF 0 1.5 10m VBREF -1 0.9 0.05
wrdata threshold.txt v(bref) v(gref) vdser#branch vdshu#branch
.endc
.end
