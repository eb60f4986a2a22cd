* trsw_bypass
.subckt trsw_bypass A B EN VDDH VSS

* well junctions
* the kit's pw2dn and ps2dn subcircuits scale their series resistance 1e12 too low (9e-10 ohm um2),
* which leaves ngspice with no operating point on a well fed through a resistor, and ngspice-45's
* sidewall charge stops the time step once such a junction nears forward bias. each junction is
* therefore two plain diodes on the kit's corner parameters, one for the area and one for the edge
* (its area given as the perimeter), with the 900 ohm um2 of the kit's standalone diode files
.model pwell_dnwell d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cta=0.0016157
+ tpb=0.0025003 js=1.4693e-17 n=1.0791 rs=900 ik=2080 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv=0.00106 eg=1.17 xti=3.0 tref=30
.model pwell_dnwell_edge d level=3 tlevc=1 cj={3.743e-16*sw_func_pw_dnw_cj} mj=0.23357 pb=0.5348
+ cta=0.0008 tpb=0.001675 js=7.41e-18 n=1.0791 rs=900 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv=0.00106 eg=1.17 xti=3.0 tref=30
.model dnwell_psub d level=3 tlevc=1 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cta=0.0016157
+ tpb=0.0025003 js=6.1049e-17 n=1.0791 rs=900 ik=2080 bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv=0.00106 eg=1.17 xti=1.0 tref=30
.model dnwell_psub_edge d level=3 tlevc=1 cj={8.1664e-16*sw_func_dnw_sub_cj} mj=0.20024 pb=0.5348
+ cta=0.0008 tpb=0.001675 js=8.1115e-16 n=1.0791 rs=900 bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv=0.00106 eg=1.17 xti=1.0 tref=30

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
* p-well 7.4 x 19.6 um per device
DPWB1 BB1 DNWB pwell_dnwell area=145
DPWB1E BB1 DNWB pwell_dnwell_edge area=54
DPWB2 BB2 DNWB pwell_dnwell area=145
DPWB2E BB2 DNWB pwell_dnwell_edge area=54
DPWB3 BB3 DNWB pwell_dnwell area=145
DPWB3E BB3 DNWB pwell_dnwell_edge area=54

* inner nodes held at the level of A
* with the p-wells at 0 V, junction leakage would pull X1 and X2 down and leave MB1 and MB3 with
* all of VDDH. MB3 alone blocks, so the off resistance stays far above the common gate resistor
XRDB1 X0 X1 VSS sky130_fd_pr__res_high_po W=0.35 L=199.74
XRDB2 X1 X2 VSS sky130_fd_pr__res_high_po W=0.35 L=199.74

* deep n-well
* biased from VDDH through 500k, so that it floats at 2 GHz
XRDNWB VDDH DNWB VSS sky130_fd_pr__res_high_po W=0.35 L=500.81
* 48.2 x 25.6 um around the four p-wells
DSUBB VSS DNWB dnwell_psub area=1234
DSUBBE VSS DNWB dnwell_psub_edge area=148

* well follower
* with B at 0 V (the throw off) the p-wells must follow its swing, or the source junction of MB3
* conducts on every negative peak and pumps the off gate node up. this device is inverted only
* while the well sits VDDH above B, and then carries the well on the swing of B. with B at VDDH
* (the throw on) it is off and adds little load to the series gate node, where every femtofarad
* costs insertion loss. 12 x 5 um is the largest that keeps the loss within budget at ss and 85 C
XMVB B DNWB B BBV sky130_fd_pr__nfet_g5v0d10v5 W=12 L=5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XRBBV BBV EN VSS sky130_fd_pr__res_high_po W=0.35 L=199.74
* p-well 11 x 15 um
DPWBV BBV DNWB pwell_dnwell area=165
DPWBVE BBV DNWB pwell_dnwell_edge area=52

* estimated wire loads
CWX0 X0 VSS 2f
CWX1 X1 VSS 2f
CWX2 X2 VSS 2f
CWB B VSS 4f
.ends
