replica settling and decision error of the comparator
.param pw=400n
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}

* pulse from 1.8 V logic, hold released at 100 ns, reference on throughout
VPULSE pulse_src 0 PULSE(0 {vdd} 150n 0.2n 0.2n {pw} 2u)
RPULSE pulse_src pulse 1k
VHOLD hold_src 0 PWL(0 0 100n 0 100.2n {vdd})
RHOLD hold_src hold_n 1k
VREF ref_src 0 {vdd}
RREF ref_src ref_en 1k

* start and strobe through identical level shifters, as in the top level
XLSSTART pulse start startb vdd18 vddh 0 trsw_ls
XLSSTROBE pulse strobeb strobe vdd18 vddh 0 trsw_ls
XREP start strobe hold_n ref_en decide valid vddh vdd18 0 trsw_replica

* the logic's sense inputs
CDECIDE decide 0 5f
CVALID valid 0 5f

VHALF18 half18 0 {vdd/2}
VHALFH halfh 0 {vddh/2}
VNINETY ninety 0 {0.9*vddh}
.control
set num_threads=1
save pulse start strobe decide valid xrep.rep half18 halfh ninety

* settling, from one long pulse
tran 0.05n 700n 0 0.1n
let level18 = v(half18)[0]
let levelh = v(halfh)[0]
let level90 = v(ninety)[0]
let settle = -1
let decide_end = -1
let valid_end = -1
meas tran settle trig v(start) val=$&levelh rise=1 targ v(xrep.rep) val=$&level90 rise=1
meas tran decide_end find v(decide) at=650n
meas tran valid_end find v(valid) at=650n
set run = $curplot

* later runs replace the current plot, so the search keeps its vectors in const
setplot const
let level18 = {$run}.level18
let settle = {$run}.settle
let decide_long = {$run}.decide_end
let valid_long = {$run}.valid_end

* pulse width at which the decision turns, by bisection
let low = settle - 10e-9
let high = settle + 10e-9
let searched = 1
let width_low = -1
let width_high = -1
let iteration = 0
while iteration < 11
  let middle = (low + high) / 2
  alterparam pw = $&middle
  reset
  tran 0.05n 700n 0 0.1n
  let level = v(half18)[0]
  let decide_end = -1
  let valid_end = -1
  let width = -1
  meas tran decide_end find v(decide) at=650n
  meas tran valid_end find v(valid) at=650n
  meas tran width trig v(pulse) val=$&level rise=1 targ v(pulse) val=$&level fall=1
  set run = $curplot
  setplot const
  let width = {$run}.width
  let decided = {$run}.decide_end
  let validated = {$run}.valid_end
  if validated lt level18
    let searched = 0
  end
  if width lt 0
    let searched = 0
  end
  if decided gt level18
    let high = middle
    let width_high = width
  else
    let low = middle
    let width_low = width
  end
  let iteration = iteration + 1
end

let good = 1
if settle lt 0
  let good = 0
end
if decide_long lt level18
  let good = 0
end
if valid_long lt level18
  let good = 0
end
if good gt 0
  let replica_settle_ns = settle * 1e9
  let replica_tau_ns = settle * 1e9 / 2.303
  print replica_settle_ns replica_tau_ns
  if searched gt 0
    if width_low gt 0
      if width_high gt 0
        * pulse high time at the turning point minus the settling time
        let decision_error_ns = ((width_low + width_high) / 2 - settle) * 1e9
        print decision_error_ns
      end
    end
  end
end
.endc
.end
