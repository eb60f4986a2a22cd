one-shot width at codes 0, 8, 16 and 24
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd18 ibias 2u

* a fire every 500 ns after a warm-up, the code set 150 ns ahead of each
VFIRE fire_src 0 PULSE(0 {vdd} 500n 0.2n 0.2n 20n 500n 4)
RFIRE fire_src fire 1k
VCODE4 code4_src 0 PWL(0 0 1350n 0 1350.2n {vdd})
VCODE3 code3_src 0 PWL(0 0 850n 0 850.2n {vdd} 1350n {vdd} 1350.2n 0 1850n 0 1850.2n {vdd})
VCODE2 code2_src 0 0
VCODE1 code1_src 0 0
VCODE0 code0_src 0 0
RCODE0 code0_src code0 1k
RCODE1 code1_src code1 1k
RCODE2 code2_src code2 1k
RCODE3 code3_src code3 1k
RCODE4 code4_src code4 1k
RCTRL ctrl 0 1k

XOS ctrl fire code4 code3 code2 code1 code0 ibias pulse pulse_b vdd18 0 trsw_oneshot

* next stage: bypass, start and strobe level shifters
XLSBYP pulse en enb vdd18 vddh 0 trsw_ls
XLSSTART pulse start startb vdd18 vddh 0 trsw_ls
XLSSTROBE pulse_b strobe strobeb vdd18 vddh 0 trsw_ls
CWPULSE pulse 0 20f

VHALF half 0 {vdd/2}
.control
set num_threads=1
save pulse half
tran 0.5n 2400n 0 0.5n
let level = v(half)[0]
let codes = vector(4)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let k = 0
while k < 4
  let tdelay = 450e-9 + k * 500e-9
  let w = -1
  meas tran w trig v(pulse) val=$&level rise=1 td=$&tdelay targ v(pulse) val=$&level fall=1 td=$&tdelay
  * a width past the next fire is not a width
  if w > 0 & w < 450e-9
    let code = codes[k]
    let width_ns = w * 1e9
    echo "code_$&k = $&code"
    echo "width_ns_$&k = $&width_ns"
  end
  let k = k + 1
end
.endc
.end
