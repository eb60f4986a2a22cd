* trsw_oneshot
.subckt trsw_oneshot CTRL FIRE CODE4 CODE3 CODE2 CODE1 CODE0 IBIAS PULSE PULSE_B VDD18 VSS

* input stages
XMIC1P ctrl_b CTRL VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIC1N ctrl_b CTRL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIC2P ctrl_t ctrl_b VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIC2N ctrl_t ctrl_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIF1P fire_b FIRE VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIF1N fire_b FIRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIF2P fire_t fire_b VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIF2N fire_t fire_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIK4P code_b4 CODE4 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIK4N code_b4 CODE4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIK3P code_b3 CODE3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIK3N code_b3 CODE3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIK2P code_b2 CODE2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIK2N code_b2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIK1P code_b1 CODE1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIK1N code_b1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIK0P code_b0 CODE0 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIK0N code_b0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* edge delays
* long channels stretch the trigger to about 2 ns, enough to empty the timing capacitor
XMDR1P delay_r1 ctrl_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDR1N delay_r1 ctrl_t VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDR2P delay_r2 delay_r1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDR2N delay_r2 delay_r1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDR3P delay_r3 delay_r2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDR3N delay_r3 delay_r2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDF1P delay_f1 ctrl_b VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDF1N delay_f1 ctrl_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDF2P delay_f2 delay_f1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDF2N delay_f2 delay_f1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDF3P delay_f3 delay_f2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDF3N delay_f3 delay_f2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDS1P delay_s1 fire_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDS1N delay_s1 fire_t VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDS2P delay_s2 delay_s1 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDS2N delay_s2 delay_s1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDS3P delay_s3 delay_s2 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDS3N delay_s3 delay_s2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* edge detect
XMERPA edge_r ctrl_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMERPB edge_r delay_r3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMERNA edge_r ctrl_t edge_r_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMERNB edge_r_mid delay_r3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEFPA edge_f ctrl_b VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEFPB edge_f delay_f3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEFNA edge_f ctrl_b edge_f_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEFNB edge_f_mid delay_f3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMESPA edge_s fire_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMESPB edge_s delay_s3 VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMESNA edge_s fire_t edge_s_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMESNB edge_s_mid delay_s3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTPA trig edge_r VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTPB trig edge_f VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTPC trig edge_s VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTNA trig edge_r trig_mid1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMTNB trig_mid1 edge_f trig_mid2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMTNC trig_mid2 edge_s VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMTIP trig_n trig VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTIN trig_n trig VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pulse latch, set wins
XMLAPA active_b_mid trig VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLAPB active_b active active_b_mid VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLANA active_b trig VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLANB active_b active VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLBPA active_mid stop VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLBPB active active_b active_mid VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLBNA active stop VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLBNB active active_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stop only outside a trigger
XMSPA stop_mid done_b VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSPB stop trig stop_mid VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSNA stop done_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNB stop trig VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
XMOB1P pulse_n active VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOB1N pulse_n active VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives two level-shifter inputs and the logic's sense input
XMOB2P PULSE pulse_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOB2N PULSE pulse_n VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same as the PULSE buffer, so that the strobe edge matches the start edge
XMOC1P pulse_p active_b VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOC1N pulse_p active_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOC2P PULSE_B pulse_p VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOC2N PULSE_B pulse_p VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* crossing alignment
* active_b moves one latch delay after active at the end of a pulse, and cross-coupled inverters
* pull the two buffer nodes together so that PULSE_B rises where PULSE falls
* minimum size, so that the first buffer stages still set the edges
XMXNP pulse_p pulse_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXNN pulse_p pulse_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXPP pulse_n pulse_p VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXPN pulse_n pulse_p VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy level-shifter input on PULSE_B, which drives one where PULSE drives two
XMDLP VDD18 PULSE_B VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDLN VSS PULSE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDLH VSS PULSE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* timing capacitor reset, during a trigger and while idle
XMRPA reset_t active VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRPB reset_t trig_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRNA reset_t active reset_mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRNB reset_mid trig_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* empties the timing capacitor inside the trigger, also on a retrigger late in a pulse
XMRST timing reset_t VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* run phase and bit enables
XMRUP run reset_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRUN run reset_t VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN4PA en4_mid reset_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN4PB en4 code_b4 en4_mid VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN4NA en4 reset_t VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN4NB en4 code_b4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN3PA en3_mid reset_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN3PB en3 code_b3 en3_mid VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN3NA en3 reset_t VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN3NB en3 code_b3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2PA en2_mid reset_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN2PB en2 code_b2 en2_mid VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN2NA en2 reset_t VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2NB en2 code_b2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN1PA en1_mid reset_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN1PB en1 code_b1 en1_mid VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN1NA en1 reset_t VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN1NB en1 code_b1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN0PA en0_mid reset_t VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN0PB en0 code_b0 en0_mid VDD18 sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMEN0NA en0 reset_t VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN0NB en0 code_b0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias
* IBIAS sinks into two units, so each unit carries 1 uA
XMNB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four pfet units share 1 uA, so a DAC unit carries 0.25 uA
XMPB0 pbias pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB1 pbias pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 pbias pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB3 pbias pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds pbias against the kicks of the switched legs
XCPB pbias VDD18 sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* threshold DAC
* the DAC sets the threshold, not the charge current, so the width grows linearly with the code
* the drains are emptied to VSS during the trigger, so the threshold never sees a drain charged to VDD18
* offset, two units
XMPD0_0 dac_off pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD0_1 dac_off pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTO dac_off run thresh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDO dac_off trig VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0
XMPD1_0 dac0 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMST0 dac0 en0 thresh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD0 dac0 trig VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
XMPD2_0 dac1 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2_1 dac1 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMST1 dac1 en1 thresh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD1 dac1 trig VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
XMPD3_0 dac2 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD3_1 dac2 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD3_2 dac2 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD3_3 dac2 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMST2 dac2 en2 thresh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD2 dac2 trig VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
XMPD4_0 dac3 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4_1 dac3 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4_2 dac3 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4_3 dac3 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4_4 dac3 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4_5 dac3 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4_6 dac3 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4_7 dac3 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMST3 dac3 en3 thresh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD3 dac3 trig VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
XMPD5_0 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_1 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_2 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_3 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_4 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_5 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_6 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_7 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_8 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_9 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_10 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_11 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_12 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_13 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_14 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD5_15 dac4 pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMST4 dac4 en4 thresh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD4 dac4 trig VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* in poly so that the width follows the replica's resistors
* kept short so that the top threshold stays below 0.5 V, where the comparator's tail and the nfet
* bit switches still have headroom at 1.62 V
XRTH thresh VSS VSS sky130_fd_pr__res_high_po W=1.41 L=120

* charge current, four units
XMPC0 chg pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC1 chg pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC2 chg pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC3 chg pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCSW chg active timing VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timing capacitor
* pfet gate capacitance rather than mim, because its corner spread offsets the poly's as the
* replica's gate capacitance does, so the step stays under 8% of the settling time at every corner
* the channel is referred to VDD18 so that it stays inverted over the whole ramp
XCTA VDD18 timing VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=6.4 L=6.3 ad=1.856 as=1.856 pd=13.38 ps=13.38
XCTB VDD18 timing VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=6.4 L=6.3 ad=1.856 as=1.856 pd=13.38 ps=13.38

* comparator, off while idle
* switched at the drains, because switching the sources would pull pbias on every pulse
XMCT tail_dr pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCTS tail_src active_b tail_dr VDD18 sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small gates keep the threshold node quick after the DAC turns on
XMCPA cmp_d thresh tail_src VDD18 sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPB cmp_x timing tail_src VDD18 sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCNA cmp_d cmp_d VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNB cmp_x cmp_d VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cmp_x is preset high only during the trigger, so that stop cannot glitch
* a preset held while idle feeds the unpowered input pair backwards into the mirror diode (36 uA)
XMCXP cmp_x trig_n VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the mirror's density, so cmp_y stays low at balance
XMCSN cmp_y cmp_x VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCSP load_dr pbias VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCSS cmp_y active_b load_dr VDD18 sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCYN cmp_y active_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCIP done_b cmp_y VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCIN done_b cmp_y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
* the DAC and charge rows span the unit array
CWTHRESH thresh VSS 10f
CWTIMING timing VSS 5f
CWPBIAS pbias VSS 20f
CWPULSE PULSE VSS 5f
CWPULSEB PULSE_B VSS 5f
.ends
