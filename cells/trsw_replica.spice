* trsw_replica
.subckt trsw_replica START STROBE HOLD_N REF_EN DECIDE VALID VDDH VDD18 VSS

* hold and enable inputs, 1.8 V
XMHIP hold HOLD_N VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHIN hold HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRIP ref_en_b REF_EN VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRIN ref_en_b REF_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero window, up to 3.3 V
* it opens when hold and REF_EN are both high, so the first trial after reset is zeroed too
XMZGN1 zero_x_b hold zero_x_mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMZGN2 zero_x_mid REF_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMZGN3 zero_x HOLD_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMZGN4 zero_x ref_en_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMZGP1 zero_x_b zero_x VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZGP2 zero_x zero_x_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAGIP zero_go zero_x_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAGIN zero_go zero_x_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long channels put about 1 ns between opening the replica switch and closing the reference switch
XMHD1P zero_d1_b zero_go VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD1N zero_d1_b zero_go VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHD2P zero_d zero_d1_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD2N zero_d zero_d1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 40 ns, which ends the auto-zero well inside the one-cycle hold
XRHL zero_go zero_rc VSS sky130_fd_pr__res_high_po W=0.69 L=244
XCHL zero_rc VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XMHL1P late1 zero_rc VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHL1N late1 zero_rc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHL2P late2 late1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHL2N late2 late1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHL3P late3 late2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHL3N late3 late2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHL4P late4 late3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHL4N late4 late3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHL5P late5 late4 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHL5N late5 late4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* storage switches open first, then the reference switch, then the replica switch closes
XMZLPA zero_b zero_d VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZLPB zero_b late1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZLNA zero_b zero_d zero_mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZLNB zero_mid late1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZIP zero zero_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZIN zero zero_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMZRPA tie_b zero_d VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZRPB tie_b late3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZRNA tie_b zero_d tie_mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZRNB tie_mid late3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZSPA track zero_go VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZSPB track late5 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZSNA track zero_go track_mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZSNB track_mid late5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZTP track_b track VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZTN track_b track VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start latch
* set by START and cleared by hold, so the replica charges from START until the strobe freezes it
XMSLP1 charge_b charge VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSLN1 charge_b charge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSLP2 charge charge_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSLN2 charge charge_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSLS charge_b START set_mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* START is ignored while the replica is held, so a control edge after calibration cannot set the
* latch against its reset and drive the replica network from VDDH for the length of the pulse
XMSLG set_mid HOLD_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a 1.62 V gate must win against the long latch pfet at 3.63 V
XMSLR charge hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica of the bypassed gate network
* the control level shifter drives the series gates of one throw and the shunt gates of the other,
* each through its own bypass stack. the driver and every resistor are copied at eight times the
* real resistance. the follower stacks cannot be copied, because they would stop the replica short
* of 90% of VDDH; long-channel pfets stand in for them, because the follower's current falls with
* temperature and process like a channel's while poly barely moves. they carry most of the
* settling time, so the series gates are scaled down to 157 um to keep the total near the real
* gates' rise. the replica then follows the real gates within about 10% over the corners, where a
* plain copy spreads by 22%
* driver, the control level shifter's output pfet over 8, split in two
XMRD drive charge_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* series branch
XMRBS drive_s VSS drive VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the strobe freezes the series branch, so the comparator judges a held value and its own delay
* costs no accuracy. the shunt branch leaves from above the freeze device, or it would pull the
* held node down while the comparator settles. the dummy, switched the other way, takes back the
* charge that the freeze device releases towards the held node. its width nulls the held value's
* step against the unfrozen replica within 0.5 mV at every corner; a half-size dummy took back 2.3 mV
* too much
XMRF rep_a STROBE drive_s VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRFD rep_a strobe_b rep_a VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.58 L=0.5 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
XRRS1 rep_a rep_s1 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRS2 rep_s1 rep_s2 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRS3 rep_s2 rep_s3 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRS4 rep_s3 rep_s4 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRS5 rep_s4 rep_s5 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRS6 rep_s5 rep_s6 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRS7 rep_s6 rep_s7 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRS8 rep_s7 rep_b VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRG1 rep_b rep_g1 VSS sky130_fd_pr__res_high_po W=0.69 L=4.19
XRRG2 rep_g1 rep VSS sky130_fd_pr__res_high_po W=0.69 L=4.19
XMRC VSS rep VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=157 L=0.5 nf=13 ad=22.77 as=24.6 pd=160.7 ps=177.3

* shunt branch of the other throw
* the freeze device's share of the drive is a plain pfet here
XMRFH drive_h VSS drive VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRBH rep_ha VSS drive_h VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRRH1 rep_ha rep_h1 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRH2 rep_h1 rep_h2 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRH3 rep_h2 rep_h3 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRH4 rep_h3 rep_h4 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRH5 rep_h4 rep_h5 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRH6 rep_h5 rep_h6 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRH7 rep_h6 rep_h7 VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRH8 rep_h7 rep_hc VSS sky130_fd_pr__res_high_po W=1.41 L=1.6
XRRK1 rep_hc rep_k1 VSS sky130_fd_pr__res_high_po W=0.69 L=41.29
XRRK2 rep_k1 rep_h VSS sky130_fd_pr__res_high_po W=0.69 L=41.29
* one 180 um half of a shunt device
XMRH VSS rep_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=180 L=0.5 nf=18 ad=26.1 as=27.55 pd=185.22 ps=195.51

* replica reset
XMRR1 rep hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRR2 rep_b hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRR3 rep_h hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference, 0.9 x VDDH, with the auto-zero levels below it
* equal units placed in common centroid. the one unit above the tap set most of its mismatch, so it
* is four units in series-parallel, which holds the tap to about 0.1 mV at 1 sigma
XRREF0A VDDH ref_t1 VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF0B ref_t1 vref VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF0C VDDH ref_t2 VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF0D ref_t2 vref VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF1 vref ref1 VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF2 ref1 bias_mid VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF3 bias_mid ref3 VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF4 ref3 bias_low VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF5 bias_low ref5 VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF6 ref5 ref6 VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF7 ref6 ref7 VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF8 ref7 ref8 VSS sky130_fd_pr__res_high_po W=8 L=280
XRREF9 ref8 ref_sw VSS sky130_fd_pr__res_high_po W=8 L=280
* wide, so that its resistance moves the tap by about 0.2 mV
XMREF ref_sw REF_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
* kT/C of the reference below the replica node's. the sense node comes up from 0 V when the tie
* switch closes and pulls vref down; the tie switch then drags the sense node behind vref while it
* recovers. a 1 um switch on 0.5 pF left them 0.5 mV apart when the auto-zero ended at ss_1v62_85
XCREF vref VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* preamplifier input switches
* during the auto-zero both inputs sit on vref; afterwards the replica input follows the replica
XMSAP sense tie_b vref VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSRN sense track rep VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSRP sense track_b rep VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier, first stage
* three stages, each stored on its output, divide the latch's own offset (about 7 mV at 1 sigma)
* by about 40; with two stages it reached 1 mV at the input in one sample of ten at ss_1v62_85
XMP1A pre1_a sense pre1_tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP1B pre1_b vref pre1_tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRP1A VDDH pre1_a VSS sky130_fd_pr__res_high_po W=0.69 L=64
XRP1B VDDH pre1_b VSS sky130_fd_pr__res_high_po W=0.69 L=64
XRP1T pre1_tail pre1_src VSS sky130_fd_pr__res_high_po W=0.69 L=148
XMP1T pre1_src REF_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first offset store
* pfet clamps from zero_b: an nfet at bias_mid has under 0.9 V of gate drive at 2.97 V and left the
* two sides 4 mV apart when the auto-zero ended. zero_b also opens them ahead of the last store
XCO1A pre1_a in2_a sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1
XCO1B pre1_b in2_b sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1
XMZ1A in2_a zero_b bias_mid VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ1B in2_b zero_b bias_mid VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ1S in2_a zero_b in2_b VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamplifier, second stage
XMP2A pre2_a in2_a pre2_tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP2B pre2_b in2_b pre2_tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRP2A VDDH pre2_a VSS sky130_fd_pr__res_high_po W=0.69 L=64
XRP2B VDDH pre2_b VSS sky130_fd_pr__res_high_po W=0.69 L=64
XRP2T pre2_tail pre2_src VSS sky130_fd_pr__res_high_po W=0.69 L=104
XMP2T pre2_src REF_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second offset store
XCO2A pre2_a in3_a sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1
XCO2B pre2_b in3_b sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1
XMZ2A in3_a zero_b bias_mid VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ2B in3_b zero_b bias_mid VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ2S in3_a zero_b in3_b VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamplifier, third stage
XMP3A pre3_a in3_a pre3_tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP3B pre3_b in3_b pre3_tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRP3A VDDH pre3_a VSS sky130_fd_pr__res_high_po W=0.69 L=64
XRP3B VDDH pre3_b VSS sky130_fd_pr__res_high_po W=0.69 L=64
XRP3T pre3_tail pre3_src VSS sky130_fd_pr__res_high_po W=0.69 L=104
XMP3T pre3_src REF_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* third offset store, at the latch inputs, opened last
* crossed, because the third stage inverts once more. twice the area of the others, so that the
* latch's larger input gates still take most of the swing
XCO3A pre3_b cmp_a sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCO3B pre3_a cmp_b sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMZ3A cmp_a zero bias_low VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ3B cmp_b zero bias_low VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the two latch inputs must be equal when the store opens; a lone nfet with 1.5 V of gate drive left
* them 0.3 mV apart at the slow corners, so the short is a wide transmission gate
XMZ3S cmp_a zero cmp_b VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZ3T cmp_a zero_b cmp_b VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe delay
* the latch fires about 60 ns after the freeze, once both stages have settled on the held value;
* the delay line empties at once when the strobe falls
XMSIP strobe_b STROBE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSIN strobe_b STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSDP delay_top strobe_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSD delay_top delay_rc VSS sky130_fd_pr__res_high_po W=0.69 L=244
XMSDN delay_rc strobe_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCSD delay_rc VSS sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4
XMSF1P fire_b delay_rc VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSF1N fire_b delay_rc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSF2P fire fire_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSF2N fire fire_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch arming
* the comparator stays in precharge from hold until fire has been low once,
* so a decision can only follow the strobe of the current trial
XMALP1 armed_b armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMALN1 armed_b armed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMALP2 armed armed_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMALN2 armed armed_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMALS armed_b fire_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMALR armed hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* matched loads on START and STROBE
* each edge sees the gates that the other one drives, so that the two level shifters run alike
XMLST1 VDDH START VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMLST2 VDDH START VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLST3 VSS START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLSB1 VSS STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strongarm latch
XMCT0 tail fire tail_arm VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT1 tail_arm armed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCIA mid_a cmp_a tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCIB mid_b cmp_b tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCNA out_a out_b mid_a VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCNB out_b out_a mid_b VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPA out_a out_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPB out_b out_a VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge, before fire and while disarmed
XMPSA out_a fire VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSB out_b fire VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSC mid_a fire VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSD mid_b fire VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAA out_a armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAB out_b armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAC mid_a armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPAD mid_b armed VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision detect
XMDIP settled out_a VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDIN settled out_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dummy on out_b to keep the two outputs loaded alike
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
CWSENSE sense VSS 5f
CWVREF vref VSS 10f
CWPRE1A pre1_a VSS 3f
CWPRE1B pre1_b VSS 3f
CWPRE2A pre2_a VSS 3f
CWPRE2B pre2_b VSS 3f
CWPRE3A pre3_a VSS 3f
CWPRE3B pre3_b VSS 3f
CWOUTA out_a VSS 3f
CWOUTB out_b VSS 3f
.ends
