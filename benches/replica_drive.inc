.param ibias=2u
.param b4=1 b3=1 b2=1 b1=1 b0=1
.param tsecond=800n
.param tend=10u

VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd18 ibias {ibias}

* logic outputs through the kit's output cells, as in the top level
* reference on at 10 ns, then one hold cycle after it has settled, as in the later trials; the
* first fire starts the trial, and a second one at code 0 gives the bottom of the width law
VHOLD hold_src 0 PWL(0 0 5n 0 5.2n {vdd} 200n {vdd} 200.2n 0 300n 0 300.2n {vdd})
VREF ref_src 0 PWL(0 0 10n 0 10.2n {vdd})
VFIRE fire_src 0 PWL(0 0 350n 0 350.2n {vdd} 370n {vdd} 370.2n 0 {tsecond} 0 {tsecond+0.2n} {vdd}
+ {tsecond+20n} {vdd} {tsecond+20.2n} 0)
XOHOLD hold_src 0 0 vdd18 vdd18 hold_n sky130_fd_sc_hd__buf_2
XOREF ref_src 0 0 vdd18 vdd18 ref_en sky130_fd_sc_hd__buf_2
XOFIRE fire_src 0 0 vdd18 vdd18 fire sky130_fd_sc_hd__buf_2
CWFIRE fire 0 5f
CWHOLD hold_n 0 5f
CWREF ref_en 0 5f
VCODE4 code4 0 PWL(0 {vdd*b4} 790n {vdd*b4} 790.2n 0)
VCODE3 code3 0 PWL(0 {vdd*b3} 790n {vdd*b3} 790.2n 0)
VCODE2 code2 0 PWL(0 {vdd*b2} 790n {vdd*b2} 790.2n 0)
VCODE1 code1 0 PWL(0 {vdd*b1} 790n {vdd*b1} 790.2n 0)
VCODE0 code0 0 PWL(0 {vdd*b0} 790n {vdd*b0} 790.2n 0)
RCTRLOS ctrl_os 0 1k

* one-shot, start and strobe level shifters and replica, wired as in the top level
XOS ctrl_os fire code4 code3 code2 code1 code0 ibias pulse pulse_b vdd18 0 trsw_oneshot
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



* time grid around the edges of the pulse
* the edges of START and STROBE against those of PULSE decide the result, and a 0.5 ns step places
* them tens of ps apart from where 0.1 ns steps do; breakpoints every 0.1 ns hold the step there
VGRIDA grida 0 PULSE(0 1 350.5n 25p 25p 25p 0.1n 40)
RGRIDA grida 0 1k
VGRIDB gridb 0 PULSE(0 1 {tend-4n} 25p 25p 25p 0.1n 80)
RGRIDB gridb 0 1k

VHALF18 half18 0 {vdd/2}
VHALFH halfh 0 {vddh/2}
VNINETY ninety 0 {0.9*vddh}
