one-shot width against code
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd18 ibias 2u

* code counts up once per period after a warm-up period, fire at the start of each
VFIRE fire_src 0 PULSE(0 {vdd} 500n 0.2n 0.2n 20n 400n 32)
RFIRE fire_src fire 1k
VCODE0 code0_src 0 PULSE(0 {vdd} 800n 0.2n 0.2n 399.8n 800n)
VCODE1 code1_src 0 PULSE(0 {vdd} 1200n 0.2n 0.2n 799.8n 1600n)
VCODE2 code2_src 0 PULSE(0 {vdd} 2000n 0.2n 0.2n 1599.8n 3200n)
VCODE3 code3_src 0 PULSE(0 {vdd} 3600n 0.2n 0.2n 3199.8n 6400n)
VCODE4 code4_src 0 PWL(0 0 6800n 0 6800.2n {vdd})
RCODE0 code0_src code0 1k
RCODE1 code1_src code1 1k
RCODE2 code2_src code2 1k
RCODE3 code3_src code3 1k
RCODE4 code4_src code4 1k

* after the sweep, at code 16: a lone CTRL fall, then a fall 60 ns into the pulse of a rise
VCTRL ctrl_src 0 PWL(0 0 13300n 0 13300.2n {vdd} 13700n {vdd} 13700.2n 0 14100n 0 14100.2n {vdd} 14160n {vdd} 14160.2n 0)
RCTRL ctrl_src ctrl 1k

XOS ctrl fire code4 code3 code2 code1 code0 ibias pulse pulse_b vdd18 0 trsw_oneshot

* next stage: bypass, start and strobe level shifters
XLSBYP pulse en enb vdd18 vddh 0 trsw_ls
XLSSTART pulse start startb vdd18 vddh 0 trsw_ls
XLSSTROBE pulse_b strobe strobeb vdd18 vddh 0 trsw_ls
CWPULSE pulse 0 20f

VHALF half 0 {vdd/2}
.control
set num_threads=1
save pulse pulse_b half ctrl
tran 0.1n 14400n 0 0.2n
let level = v(half)[0]
let width = vector(32)
let good = 1
let k = 0
while k < 32
  let tdelay = 450e-9 + k * 400e-9
  let w = -1
  meas tran w trig v(pulse) val=$&level rise=1 td=$&tdelay targ v(pulse) val=$&level fall=1 td=$&tdelay
  if w > 0
    let width[k] = w * 1e9
  else
    let good = 0
  end
  * a width past the next fire is not a width
  if w > 370e-9
    let good = 0
  end
  let k = k + 1
end
let w = -1
meas tran w trig v(ctrl) val=$&level fall=1 targ v(pulse) val=$&level fall=1 td=13650e-9
let lone = -1
if w > 0
  let lone = w
end
let w = -1
meas tran w trig v(ctrl) val=$&level fall=2 targ v(pulse) val=$&level fall=1 td=14130e-9
let retrig = -1
if w > 0
  let retrig = w
end

* PULSE_B must rise where PULSE falls, because the strobe is timed from it
let w = -1
meas tran w trig v(pulse) val=$&level fall=1 td=6850e-9 targ v(pulse_b) val=$&level rise=1 td=6850e-9
let skew = 1
if abs(w) < 1e-9
  let skew = w
end
if good > 0
  let k = 0
  while k < 32
    let value = width[k]
    echo "width_code$&k = $&value"
    let k = k + 1
  end
  let step_min = 1e9
  let step_pct = 0
  let k = 0
  while k < 31
    let step = width[k + 1] - width[k]
    if step < step_min
      let step_min = step
    end
    if k >= 8
      let pct = 100 * step / width[k]
      if pct > step_pct
        let step_pct = pct
      end
    end
    let k = k + 1
  end
  let width0 = width[0]
  let width31 = width[31]
  print width0 width31 step_min step_pct
  if retrig > 0
    if lone > 0
      * a second edge late in a pulse must get the whole width again
      let retrigger_error_ns = (retrig - lone) * 1e9
      print retrigger_error_ns
    end
  end
  if skew < 1
    let pulse_b_skew_ns = skew * 1e9
    print pulse_b_skew_ns
  end
end
.endc
.end
