* trsw_throw
.subckt trsw_throw ANT RF GS GSC GH GHC VDDH VSS BS1 BS2 BS3 BS4 DNWS BH1 BH2 BH3 BH4 DNWH

* series stack, ANT side first
* 1.4 mm sits near the loss minimum of the drawn throw at ss_1v62_85. wider devices add about as
* much junction and wiring capacitance as they take off in on-resistance. each device is two halves
* in parallel, because the kit's nfet_g5v0d10v5 bins stop at 1.01 mm
XMS1A ANT GS1 NS1 BS1 sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=101.5 as=103.3125 pd=716.24 ps=729.03
XMS1B ANT GS1 NS1 BS1 sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=101.5 as=103.3125 pd=716.24 ps=729.03
XMS2A NS1 GS2 NS2 BS2 sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=101.5 as=103.3125 pd=716.24 ps=729.03
XMS2B NS1 GS2 NS2 BS2 sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=101.5 as=103.3125 pd=716.24 ps=729.03
XMS3A NS2 GS3 NS3 BS3 sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=101.5 as=103.3125 pd=716.24 ps=729.03
XMS3B NS2 GS3 NS3 BS3 sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=101.5 as=103.3125 pd=716.24 ps=729.03
XMS4A NS3 GS4 RF BS4 sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=101.5 as=103.3125 pd=716.24 ps=729.03
XMS4B NS3 GS4 RF BS4 sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=101.5 as=103.3125 pd=716.24 ps=729.03

* series gate network
* 160k with the 8.8 pF of the stack gives 1.4 us with the bypass off
XRGCS GS GSC VSS sky130_fd_pr__res_high_po W=0.35 L=159.6
* 2.5k keeps rg*cg near 6 ns, still 60 times the gate's reactance at 2 GHz
XRGS1 GSC GS1 VSS sky130_fd_pr__res_high_po W=0.69 L=4.19
XRGS2 GSC GS2 VSS sky130_fd_pr__res_high_po W=0.69 L=4.19
XRGS3 GSC GS3 VSS sky130_fd_pr__res_high_po W=0.69 L=4.19
XRGS4 GSC GS4 VSS sky130_fd_pr__res_high_po W=0.69 L=4.19

* series drain-source bias
XRDSS1 ANT NS1 VSS sky130_fd_pr__res_high_po W=0.35 L=49.21
XRDSS2 NS1 NS2 VSS sky130_fd_pr__res_high_po W=0.35 L=49.21
XRDSS3 NS2 NS3 VSS sky130_fd_pr__res_high_po W=0.35 L=49.21
XRDSS4 NS3 RF VSS sky130_fd_pr__res_high_po W=0.35 L=49.21

* series swing sharing
* an off stack takes the swing from ANT, so the two devices nearest ANT get the capacitance that
* evens the ladder. a partly even ladder saves 0.07 dB of loss, but under a steady 20 dBm the off
* gates drift up by 0.1 to 0.25 V and the device nearest ANT then crosses threshold at ff_1v98_85
XCCS1 ANT NS1 sky130_fd_pr__cap_mim_m3_1 W=16.58 L=16.58
XCCS2 NS1 NS2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51

* series p-wells
* 100k holds each p-well at 0 V against leakage yet floats it at 2 GHz
XRBS1 BS1 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=99.39
XRBS2 BS2 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=99.39
XRBS3 BS3 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=99.39
XRBS4 BS4 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=99.39

* series deep n-well
* biased through a resistor so that its substrate junction stays in series with the p-wells.
* tied hard to VDDH, the loss rises by more than 1 dB
XRDNWS VDDH DNWS VSS sky130_fd_pr__res_high_po W=0.35 L=99.39

* shunt stack, RF side first
* 360 um each keeps isolation above 30 dB at a small cost in loss while off
XMH1 RF GH1 NH1 BH1 sky130_fd_pr__nfet_g5v0d10v5 W=360 L=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02
XMH2 NH1 GH2 NH2 BH2 sky130_fd_pr__nfet_g5v0d10v5 W=360 L=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02
XMH3 NH2 GH3 NH3 BH3 sky130_fd_pr__nfet_g5v0d10v5 W=360 L=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02
XMH4 NH3 GH4 VSS BH4 sky130_fd_pr__nfet_g5v0d10v5 W=360 L=0.5 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

* shunt gate network
* 560k with the 2.3 pF of the stack gives 1.3 us with the bypass off
XRGCH GH GHC VSS sky130_fd_pr__res_high_po W=0.35 L=561.02
* 20k keeps rg*cg near 12 ns
XRGH1 GHC GH1 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29
XRGH2 GHC GH2 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29
XRGH3 GHC GH3 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29
XRGH4 GHC GH4 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29

* shunt drain-source bias
XRDSH1 RF NH1 VSS sky130_fd_pr__res_high_po W=0.35 L=49.21
XRDSH2 NH1 NH2 VSS sky130_fd_pr__res_high_po W=0.35 L=49.21
XRDSH3 NH2 NH3 VSS sky130_fd_pr__res_high_po W=0.35 L=49.21
XRDSH4 NH3 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=49.21

* shunt swing sharing
XCCH1 RF NH1 sky130_fd_pr__cap_mim_m3_1 W=12.5 L=12.5
XCCH2 NH1 NH2 sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
XCCH3 NH2 NH3 sky130_fd_pr__cap_mim_m3_1 W=2.85 L=2.85

* shunt p-wells
XRBH1 BH1 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=99.39
XRBH2 BH2 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=99.39
XRBH3 BH3 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=99.39
XRBH4 BH4 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=99.39

* shunt deep n-well
XRDNWH VDDH DNWH VSS sky130_fd_pr__res_high_po W=0.35 L=99.39

.ends
