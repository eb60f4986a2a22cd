* trsw_bypass
.subckt trsw_bypass A B EN VDDH VSS BB1 BB2 BB3 BBV DNWB

* series resistor on the drive side
* equation 2 of the reference paper, with the 3.16 V peak of 20 dBm and 0.6 V a device, asks for
* only about 50 ohm, because the stack's own resistance is near 85 ohm. about 650 ohm is kept for
* harmonics while the bypass is on. on the drive side it costs the rising edge no follower headroom
XRSE A X0 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6

* stack, drive side first
* every junction and gate of the stack loads the series gate node of the throw while it is on,
* so the devices are only as wide as the follower needs. 70 um each still carries three times
* what a 40 ns rc budget needs with the node at 60% of 2.97 V, at both slow corners
XMB1 X0 GB1 X1 BB1 sky130_fd_pr__nfet_g5v0d10v5 W=70 L=0.5 nf=4 ad=10.15 as=15.23 pd=71.16 ps=106.74
XMB2 X1 GB2 X2 BB2 sky130_fd_pr__nfet_g5v0d10v5 W=70 L=0.5 nf=4 ad=10.15 as=15.23 pd=71.16 ps=106.74
XMB3 X2 GB3 B BB3 sky130_fd_pr__nfet_g5v0d10v5 W=70 L=0.5 nf=4 ad=10.15 as=15.23 pd=71.16 ps=106.74

* gate resistors
* 20k is 20 times the gate reactance at 2 GHz and turns the stack on in about 2 ns
XRGB1 EN GB1 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29
XRGB2 EN GB2 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29
XRGB3 EN GB3 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29

* bodies biased from the enable
* off, every p-well sits at 0 V, so a stack held at VDDH keeps all its junctions reverse-biased by
* VDDH under the swing. on, the p-wells rise until their source junctions pass a few uA, which
* lowers the follower's threshold. that forward bias only lasts for the one-shot
XRBB1 BB1 EN VSS sky130_fd_pr__res_high_po W=0.35 L=199.74
XRBB2 BB2 EN VSS sky130_fd_pr__res_high_po W=0.35 L=199.74
XRBB3 BB3 EN VSS sky130_fd_pr__res_high_po W=0.35 L=199.74

* inner nodes held at the level of A
* with the p-wells at 0 V, junction leakage would pull X1 and X2 down and leave MB1 and MB3 with
* all of VDDH. MB3 alone blocks, so the off resistance stays far above the common gate resistor
XRDB1 X0 X1 VSS sky130_fd_pr__res_high_po W=0.35 L=199.74
XRDB2 X1 X2 VSS sky130_fd_pr__res_high_po W=0.35 L=199.74

* deep n-well
* biased from VDDH through 500k, so that it floats at 2 GHz
XRDNWB VDDH DNWB VSS sky130_fd_pr__res_high_po W=0.35 L=500.81

* well follower
* with B at 0 V (the throw off) the p-wells must follow its swing, or the source junction of MB3
* conducts on every negative peak and pumps the off gate node up. this device is inverted only
* while the well sits VDDH above B, and then carries the well on the swing of B. with B at VDDH
* (the throw on) it is off and adds little load to the series gate node, where every femtofarad
* costs insertion loss. 12 x 5 um is the largest that keeps the loss within budget at ss and 85 C
XMVB B DNWB B BBV sky130_fd_pr__nfet_g5v0d10v5 W=12 L=5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRBBV BBV EN VSS sky130_fd_pr__res_high_po W=0.35 L=199.74
.ends
