replica settling time after a start edge, the one-shot at code 31
.include $ROOT/cells/trsw_top.spice

VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd18 ibias 2u

* logic outputs through the kit's output cells, as in the top level
* reference on at 10 ns, one hold cycle, then the fire that starts the trial
VHOLD hold_src 0 PWL(0 0 5n 0 5.2n {vdd} 200n {vdd} 200.2n 0 300n 0 300.2n {vdd})
VREF ref_src 0 PWL(0 0 10n 0 10.2n {vdd})
VFIRE fire_src 0 PWL(0 0 350n 0 350.2n {vdd} 370n {vdd} 370.2n 0)
XOHOLD hold_src 0 0 vdd18 vdd18 hold_n sky130_fd_sc_hd__buf_2
XOREF ref_src 0 0 vdd18 vdd18 ref_en sky130_fd_sc_hd__buf_2
XOFIRE fire_src 0 0 vdd18 vdd18 fire sky130_fd_sc_hd__buf_2
CWFIRE fire 0 5f
CWHOLD hold_n 0 5f
CWREF ref_en 0 5f
VCODE code 0 {vdd}
RCTRLOS ctrl_os 0 1k

* one-shot, start and strobe level shifters and replica, wired as in the top level
XOS ctrl_os fire code code code code code ibias pulse pulse_b vdd18 0 trsw_oneshot
XLSSTART pulse start startb vdd18 vddh 0 trsw_ls
XLSSTROBE pulse_b strobe strobeb vdd18 vddh 0 trsw_ls
XREP start strobe hold_n ref_en decide valid vddh vdd18 0 trsw_replica

* the other loads of PULSE: the bypass level shifter with four bypass gate networks, and the
* logic's input cells
XLSBYP pulse en enb vdd18 vddh 0 trsw_ls
CBYP en 0 200f
XIPULSE pulse 0 0 vdd18 vdd18 pulse_l sky130_fd_sc_hd__buf_1
XIDECIDE decide 0 0 vdd18 vdd18 decide_l sky130_fd_sc_hd__buf_1
XIVALID valid 0 0 vdd18 vdd18 valid_l sky130_fd_sc_hd__buf_1

VHALFH halfh 0 {vddh/2}
VNINETY ninety 0 {0.9*vddh}
.control
set num_threads=1
save start halfh ninety xrep.rep
tran 0.1n 520n 0 0.5n
let levelh = v(halfh)[0]
let level90 = v(ninety)[0]
let settle = -1
meas tran settle trig v(start) val=$&levelh rise=1 targ v(xrep.rep) val=$&level90 rise=1
if settle > 0
  let replica_settle_ns = settle * 1e9
  print replica_settle_ns
end
.endc
.end
