level shifter delay and supply-loss state
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
VIN in_src 0 PULSE(0 {vdd} 5n 0.2n 0.2n 40n 80n)
RIN in_src in 200
XLS in out outb vdd18 vddh 0 trsw_ls
* loaded like the bypass drive: four gate networks behind res_high_po
CL out 0 200f
CLB outb 0 200f

* supply-loss case: VDD18 held at 0 while VDDH ramps
VH2 vddh2 0 PWL(0 0 100n {vddh})
XLS2 0 out2 outb2 0 vddh2 0 trsw_ls
CL2 out2 0 200f
CLB2 outb2 0 200f

* supply levels for the measures
VLEVEL18 level18 0 {vdd/2}
VLEVELH levelh 0 {vddh/2}
.control
set num_threads=1
save in out outb out2 outb2 level18 levelh
tran 20p 160n
let half18 = v(level18)[0]
let halfh = v(levelh)[0]
meas tran tplh trig v(in) val=$&half18 rise=1 targ v(out) val=$&halfh rise=1
meas tran tphl trig v(in) val=$&half18 fall=1 targ v(out) val=$&halfh fall=1
meas tran out_low find v(out2) at=150n
meas tran outb_high find v(outb2) at=150n
let delay_ns = 1e9 * (tplh + tphl + abs(tplh - tphl)) / 2
let idle_out_v = out_low
let idle_outb_v = outb_high
print delay_ns idle_out_v idle_outb_v
.endc
.end
