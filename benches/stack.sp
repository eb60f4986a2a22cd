off-stack device voltages at 20 dBm, 2 GHz, transmit state, after the gate and well bias settle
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

* 20 dBm available from 50 ohm, ramped over 10 ns. the off gates and p-wells drift for about
* 1.5 us under the swing, so the peaks are taken after 2 us
BSRC src 0 V = 6.3246 * min(time / 10n, 1) * sin(2 * pi * 2e9 * time)
RSRC src tx 50
RANT ant 0 50
RRX rx 0 50

* threshold references: constant current of 0.1 uA per square at 0.1 V, each body set afterwards
* to the highest settled p-well of its stack
VGREF gref 0 0
VDSER dser 0 0.1
VDSHU dshu 0 0.1
VBSER bser 0 0
VBSHU bshu 0 0
XREFS dser gref 0 bser sky130_fd_pr__nfet_g5v0d10v5 W=1250 L=0.5 nf=100 ad=181.25 as=184.875 pd=1279 ps=1304.58
XREFH dshu gref 0 bshu sky130_fd_pr__nfet_g5v0d10v5 W=360 L=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

.control
set num_threads=1

save ant xrx.xdrawn.gs1 xrx.xdrawn.gs2 xrx.xdrawn.gs3 xrx.xdrawn.gs4 xrx.xdrawn.ns1 xrx.xdrawn.ns2 xrx.xdrawn.ns3 rx
+ tx xtx.xdrawn.gh1 xtx.xdrawn.gh2 xtx.xdrawn.gh3 xtx.xdrawn.gh4 xtx.xdrawn.nh1 xtx.xdrawn.nh2 xtx.xdrawn.nh3
+ xrx.bs1 xrx.bs2 xrx.bs3 xrx.bs4 xtx.bh1 xtx.bh2 xtx.bh3 xtx.bh4 vdser#branch vdshu#branch
tran 15p 2000n 0 15p

* receive series stack, antenna side first
let n0 = v(ant)
let n1 = v(xrx.xdrawn.ns1)
let n2 = v(xrx.xdrawn.ns2)
let n3 = v(xrx.xdrawn.ns3)
let n4 = v(rx)
let vds_s1 = abs(n0 - n1)
let vds_s2 = abs(n1 - n2)
let vds_s3 = abs(n2 - n3)
let vds_s4 = abs(n3 - n4)
let vgs_s1 = v(xrx.xdrawn.gs1) - (n0 + n1 - vds_s1) / 2
let vgs_s2 = v(xrx.xdrawn.gs2) - (n1 + n2 - vds_s2) / 2
let vgs_s3 = v(xrx.xdrawn.gs3) - (n2 + n3 - vds_s3) / 2
let vgs_s4 = v(xrx.xdrawn.gs4) - (n3 + n4 - vds_s4) / 2

* transmit shunt stack, port side first
let m0 = v(tx)
let m1 = v(xtx.xdrawn.nh1)
let m2 = v(xtx.xdrawn.nh2)
let m3 = v(xtx.xdrawn.nh3)
let vds_h1 = abs(m0 - m1)
let vds_h2 = abs(m1 - m2)
let vds_h3 = abs(m2 - m3)
let vds_h4 = abs(m3)
let vgs_h1 = v(xtx.xdrawn.gh1) - (m0 + m1 - vds_h1) / 2
let vgs_h2 = v(xtx.xdrawn.gh2) - (m1 + m2 - vds_h2) / 2
let vgs_h3 = v(xtx.xdrawn.gh3) - (m2 + m3 - vds_h3) / 2
let vgs_h4 = v(xtx.xdrawn.gh4) - (m3 - vds_h4) / 2

* peaks and p-well levels over the last ten periods
let ant_pk = -1
let ant_min = 1
meas tran ant_pk max n0 from=1995n to=2000n
meas tran ant_min min n0 from=1995n to=2000n
meas tran vds_s1_pk max vds_s1 from=1995n to=2000n
meas tran vds_s2_pk max vds_s2 from=1995n to=2000n
meas tran vds_s3_pk max vds_s3 from=1995n to=2000n
meas tran vds_s4_pk max vds_s4 from=1995n to=2000n
meas tran vgs_s1_pk max vgs_s1 from=1995n to=2000n
meas tran vgs_s2_pk max vgs_s2 from=1995n to=2000n
meas tran vgs_s3_pk max vgs_s3 from=1995n to=2000n
meas tran vgs_s4_pk max vgs_s4 from=1995n to=2000n
meas tran vds_h1_pk max vds_h1 from=1995n to=2000n
meas tran vds_h2_pk max vds_h2 from=1995n to=2000n
meas tran vds_h3_pk max vds_h3 from=1995n to=2000n
meas tran vds_h4_pk max vds_h4 from=1995n to=2000n
meas tran vgs_h1_pk max vgs_h1 from=1995n to=2000n
meas tran vgs_h2_pk max vgs_h2 from=1995n to=2000n
meas tran vgs_h3_pk max vgs_h3 from=1995n to=2000n
meas tran vgs_h4_pk max vgs_h4 from=1995n to=2000n
meas tran bs1 avg v(xrx.bs1) from=1995n to=2000n
meas tran bs2 avg v(xrx.bs2) from=1995n to=2000n
meas tran bs3 avg v(xrx.bs3) from=1995n to=2000n
meas tran bs4 avg v(xrx.bs4) from=1995n to=2000n
meas tran bh1 avg v(xtx.bh1) from=1995n to=2000n
meas tran bh2 avg v(xtx.bh2) from=1995n to=2000n
meas tran bh3 avg v(xtx.bh3) from=1995n to=2000n
meas tran bh4 avg v(xtx.bh4) from=1995n to=2000n

* worst device of each stack
let hi_a = (vgs_s1_pk + vgs_s2_pk + abs(vgs_s1_pk - vgs_s2_pk)) / 2
let hi_b = (vgs_s3_pk + vgs_s4_pk + abs(vgs_s3_pk - vgs_s4_pk)) / 2
let vgs_series = (hi_a + hi_b + abs(hi_a - hi_b)) / 2
let hi_a = (vgs_h1_pk + vgs_h2_pk + abs(vgs_h1_pk - vgs_h2_pk)) / 2
let hi_b = (vgs_h3_pk + vgs_h4_pk + abs(vgs_h3_pk - vgs_h4_pk)) / 2
let vgs_shunt = (hi_a + hi_b + abs(hi_a - hi_b)) / 2
let hi_a = (vds_s1_pk + vds_s2_pk + abs(vds_s1_pk - vds_s2_pk)) / 2
let hi_b = (vds_s3_pk + vds_s4_pk + abs(vds_s3_pk - vds_s4_pk)) / 2
let share_series = (hi_a + hi_b + abs(hi_a - hi_b)) / 2 / (vds_s1_pk + vds_s2_pk + vds_s3_pk + vds_s4_pk)
let hi_a = (vds_h1_pk + vds_h2_pk + abs(vds_h1_pk - vds_h2_pk)) / 2
let hi_b = (vds_h3_pk + vds_h4_pk + abs(vds_h3_pk - vds_h4_pk)) / 2
let share_shunt = (hi_a + hi_b + abs(hi_a - hi_b)) / 2 / (vds_h1_pk + vds_h2_pk + vds_h3_pk + vds_h4_pk)
let hi_a = (bs1 + bs2 + abs(bs1 - bs2)) / 2
let hi_b = (bs3 + bs4 + abs(bs3 - bs4)) / 2
let well_series = (hi_a + hi_b + abs(hi_a - hi_b)) / 2
let hi_a = (bh1 + bh2 + abs(bh1 - bh2)) / 2
let hi_b = (bh3 + bh4 + abs(bh3 - bh4)) / 2
let well_shunt = (hi_a + hi_b + abs(hi_a - hi_b)) / 2

* thresholds at those p-well levels
alter VBSER dc = $&well_series
alter VBSHU dc = $&well_shunt
dc VGREF 0 1.5 2m
let vth_series = -1
let vth_shunt = -1
meas dc vth_series when i(VDSER)=-250u
meas dc vth_shunt when i(VDSHU)=-72u

let share_series = tran1.share_series
let share_shunt = tran1.share_shunt
let gain_20dbm_db = 20 * log10((tran1.ant_pk - tran1.ant_min) / 2 / 3.1623)
let margin_series = vth_series - tran1.vgs_series
let margin_shunt = vth_shunt - tran1.vgs_shunt
if vth_series > 0 & vth_shunt > 0 & tran1.ant_pk > 1
  let vth_margin_v = (margin_series + margin_shunt - abs(margin_series - margin_shunt)) / 2
  print share_series share_shunt gain_20dbm_db margin_series margin_shunt vth_margin_v
end
.endc
.end
