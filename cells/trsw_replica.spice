* trsw_replica
.subckt trsw_replica START STROBE HOLD_N REF_EN DECIDE VALID VDDH VDD18 VSS

* hold input, 1.8 V
XMHIP hold HOLD_N VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIN hold HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start latch
* set by START and cleared by hold, so the replica keeps charging after the strobe
XMSLP1 charge_b charge VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSLN1 charge_b charge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSLP2 charge charge_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSLN2 charge charge_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSLS charge_b START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a 1.62 V gate must win against the long latch pfet at 3.63 V
XMSLR charge hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica of the bypassed series network, scaled by 8
* driver, the control level shifter's output pfet over 8
XMRD rep_a charge_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* series resistor and bypass stack, 8 x (1k + 0.3k)
XRRS rep_a rep_b VSS sky130_fd_pr__res_high_po W=1.41 L=43.4
* four gate resistors in parallel, 8 x 5k / 4
XRRG rep_b rep VSS sky130_fd_pr__res_high_po W=0.69 L=19.2
* the four 1250 um series gates over 8, less the comparator's input gate
XMRC VSS rep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=600 L=0.5 nf=48 ad=87 as=87 pd=624 ps=624

* replica reset
XMRR1 rep hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRR2 rep_b hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference, 0.9 x VDDH
* ten equal units, one above the tap and nine below, placed in common centroid
XRREF0 VDDH vref VSS sky130_fd_pr__res_high_po W=5.73 L=200
XRREF1 vref ref1 VSS sky130_fd_pr__res_high_po W=5.73 L=200
XRREF2 ref1 ref2 VSS sky130_fd_pr__res_high_po W=5.73 L=200
XRREF3 ref2 ref3 VSS sky130_fd_pr__res_high_po W=5.73 L=200
XRREF4 ref3 ref4 VSS sky130_fd_pr__res_high_po W=5.73 L=200
XRREF5 ref4 ref5 VSS sky130_fd_pr__res_high_po W=5.73 L=200
XRREF6 ref5 ref6 VSS sky130_fd_pr__res_high_po W=5.73 L=200
XRREF7 ref6 ref7 VSS sky130_fd_pr__res_high_po W=5.73 L=200
XRREF8 ref7 ref8 VSS sky130_fd_pr__res_high_po W=5.73 L=200
XRREF9 ref8 ref_sw VSS sky130_fd_pr__res_high_po W=5.73 L=200
* wide, so that its resistance moves the tap by under 0.1 mV
XMREF ref_sw REF_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=5.8 pd=45.16 ps=45.16
* the comparator's reference input sees the same resistor and gate capacitance as the replica node,
* so that the strobe's kickback moves both inputs alike
XRREFC vref vref_c VSS sky130_fd_pr__res_high_po W=0.69 L=19.2
XMREFC VSS vref_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=600 L=0.5 nf=48 ad=87 as=87 pd=624 ps=624
* dummy of the replica's reset device
XMREFD VSS VSS vref_c VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strobe arming
* the comparator stays in precharge from hold until the strobe has been low once,
* so a decision can only follow the strobe edge of the current trial
XMSIP strobe_b STROBE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSIN strobe_b STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMALP1 armed_b armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMALN1 armed_b armed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMALP2 armed armed_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMALN2 armed armed_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMALS armed_b strobe_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMALR armed hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* matched loads on START and STROBE
* each edge sees the gates that the other one drives, so that the two level shifters run alike
XMLST0 VSS START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMLST1 VDDH START VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLST2 VDDH START VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLST3 VDDH START VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLST4 VDDH START VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLST5 VDDH START VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLST6 VSS START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLSB0 VSS STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* STROBE comes from OUTB of its level shifter, whose rising edge passes one more inverter and the
* shifter's power-up capacitor; this slows START by the same 0.24 ns to cancel the skew
XCST START VSS sky130_fd_pr__cap_mim_m3_1 W=7.8 L=7.8

* strongarm comparator
* STROBE reaches the tail directly, with no gate in the strobe path to add skew against START
XMCT0 tail STROBE tail_arm VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMCT1 tail_arm armed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* large-area input pair for a sub-millivolt offset
XMCIA mid_a rep tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=2 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XMCIB mid_b vref_c tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=2 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XMCNA out_a out_b mid_a VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCNB out_b out_a mid_b VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPA out_a out_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPB out_b out_a VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge, on the strobe and while disarmed
XMPSA out_a STROBE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSB out_b STROBE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSC mid_a STROBE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSD mid_b STROBE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAA out_a armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAB out_b armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAC mid_a armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPAD mid_b armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decision detect
XMDIP settled out_a VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDIN settled out_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dummy on out_b, because any load difference between the outputs turns into tens of millivolts
* of offset at an input common mode this close to VDDH
XMDBP unsettled out_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBN unsettled out_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDAP1 decided out_a VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAP2 decided out_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAN1 decided out_a decided_mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAN2 decided_mid out_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latches, cleared by hold
XMOLP1 decide_b decide_h VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOLN1 decide_b decide_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOLP2 decide_h decide_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOLN2 decide_h decide_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOLS decide_b settled VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOLR decide_h hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMVLP1 valid_b valid_h VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVLN1 valid_b valid_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVLP2 valid_h valid_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVLN2 valid_h valid_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVLS valid_b decided VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVLR valid_h hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* down to 1.8 V
* thick-oxide inverters on VDD18 take the 3.3 V swing on their gates
XMDDP decide_l decide_h VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDDN decide_l decide_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDOP DECIDE decide_l VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDON DECIDE decide_l VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVDP valid_l valid_h VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVDN valid_l valid_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVOP VALID valid_l VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMVON VALID valid_l VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
CWREP rep VSS 10f
CWVREF vref_c VSS 10f
CWOUTA out_a VSS 3f
CWOUTB out_b VSS 3f
.ends
