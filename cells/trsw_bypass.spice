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
* only about 50 ohm, because the stack's own resistance is near 60 ohm. 1k is kept for harmonics
* while the bypass is on, at about 9 ns of bypassed time constant. on the drive side it costs the
* rising edge no follower headroom
XRSE A X0 VSS sky130_fd_pr__res_high_po W=1.41 L=3.13

* stack, drive side first
* the stack follows a rising gate node as a source follower. 100 um each still carries 0.44 mA with
* the node at 60% of 2.97 V at ss and -40 C, 1.7 times what a 40 ns rc budget needs there.
* three in series hold each device near 2 V drain-source on the 20 dBm swing of the gate node
XMB1 X0 GB1 X1 BB1 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
XMB2 X1 GB2 X2 BB2 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
XMB3 X2 GB3 B BB3 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74

* gate resistors
* 20k is 28 times the gate reactance at 2 GHz and turns the stack on in about 3 ns
XRGB1 EN GB1 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29
XRGB2 EN GB2 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29
XRGB3 EN GB3 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29

* bodies tied to their own sources
* removes the body effect that would lower the follower's reach on a rising node
XRBB1 BB1 X1 VSS sky130_fd_pr__res_high_po W=0.35 L=199.74
XRBB2 BB2 X2 VSS sky130_fd_pr__res_high_po W=0.35 L=199.74
XRBB3 BB3 B VSS sky130_fd_pr__res_high_po W=0.35 L=199.74
* p-well 7.4 x 28 um per device
DPWB1 BB1 DNWB pwell_dnwell area=207
DPWB1E BB1 DNWB pwell_dnwell_edge area=71
DPWB2 BB2 DNWB pwell_dnwell area=207
DPWB2E BB2 DNWB pwell_dnwell_edge area=71
DPWB3 BB3 DNWB pwell_dnwell area=207
DPWB3E BB3 DNWB pwell_dnwell_edge area=71

* deep n-well
* B rides the RF swing above VDDH while the throw is on. through 500k the well floats at 2 GHz
* and keeps its p-wells within 0.25 V of forward bias at 20 dBm
XRDNWB VDDH DNWB VSS sky130_fd_pr__res_high_po W=0.35 L=500.81
* 34.2 x 34 um around the three p-wells
DSUBB VSS DNWB dnwell_psub area=1163
DSUBBE VSS DNWB dnwell_psub_edge area=136

* estimated wire loads
CWX0 X0 VSS 2f
CWX1 X1 VSS 2f
CWX2 X2 VSS 2f
CWB B VSS 4f
.ends
