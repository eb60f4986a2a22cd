* trsw_ls
.subckt trsw_ls IN OUT OUTB VDD18 VDDH VSS

* input inverter, 1.8 V
* small: it only drives one thick-oxide pull-down gate
XMIP INB IN VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-downs
* 20 times the latch pfet, so that 1.62 V on the gate still wins against 3.63 V at ss and -40 C
XMN1 XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN2 X INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* cross-coupled latch
* minimum width and long channel keep the fight with the pull-downs short
XMP1 XB X VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 X XB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* default state without VDD18
* with IN and INB both low the latch has no pull-down, so X is made the slower node at power-up
* and gets the larger leakage to VSS; OUT then rests low (RX selected, bypass off) with no static current
XMXL X VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* output buffers, 3.3 V
* sized for the heaviest load, the four bypass gate networks in parallel
XMOP OUT XB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMON OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOBP OUTB X VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMOBN OUTB X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire loads
CWX X VSS 2f
CWXB XB VSS 2f
CWOUT OUT VSS 5f
CWOUTB OUTB VSS 5f
.ends
