body junction of a bypass device, its forward current against its bias
VREFB refb 0 0
VREFS refs 0 0
VREFD refd 0 0
XREF refd 0 refs refb sky130_fd_pr__nfet_g5v0d10v5 W=70 L=0.5 nf=4 ad=10.15 as=15.23 pd=71.16 ps=106.74

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VREFB 0 0.9 2m
wrdata reference.txt refb VREFS#branch
.endc
.end
