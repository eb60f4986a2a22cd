replica settling and decision error of the comparator
.param pw=400n
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}

* reference on at 10 ns, then one hold cycle after it has settled, as in the later trials
VPULSE pulse_src 0 PULSE(0 {vdd} 650n 0.2n 0.2n {pw} 2u)
RPULSE pulse_src pulse 1k
VPULSEB pulse_b_src 0 PULSE({vdd} 0 650n 0.2n 0.2n {pw} 2u)
RPULSEB pulse_b_src pulse_b 1k
VHOLD hold_src 0 PWL(0 0 5n 0 5.2n {vdd} 500n {vdd} 500.2n 0 600n 0 600.2n {vdd})
RHOLD hold_src hold_n 1k
VREF ref_src 0 PWL(0 0 10n 0 10.2n {vdd})
RREF ref_src ref_en 1k

* start and strobe from complementary pulses through identical level shifters, as in the top level
XLSSTART pulse start startb vdd18 vddh 0 trsw_ls
XLSSTROBE pulse_b strobe strobeb vdd18 vddh 0 trsw_ls
XREP start strobe hold_n ref_en decide valid vddh vdd18 0 trsw_replica

* the logic's sense inputs
CDECIDE decide 0 5f
CVALID valid 0 5f

VHALF18 half18 0 {vdd/2}
VHALFH halfh 0 {vddh/2}
VNINETY ninety 0 {0.9*vddh}
.control
set num_threads=1
save pulse start decide valid xrep.rep half18 halfh ninety

* settling, from one long pulse
tran 0.05n 1200n 0 0.1n
let level18 = v(half18)[0]
let levelh = v(halfh)[0]
let level90 = v(ninety)[0]
let raw_settle_s = -1
let raw_width_s = -1
meas tran raw_settle_s trig v(start) val=$&levelh rise=1 targ v(xrep.rep) val=$&level90 rise=1
meas tran raw_width_s trig v(pulse) val=$&level18 rise=1 targ v(pulse) val=$&level18 fall=1
let last = length(v(decide)) - 1
let decide_long = v(decide)[last]
let valid_long = v(valid)[last]
set run = $curplot

* later runs replace the current plot, so the search keeps its vectors in const
setplot const
let level18 = {$run}.level18
let settle = {$run}.raw_settle_s
let decide_long = {$run}.decide_long
let valid_long = {$run}.valid_long

* the source's edges are fixed, so the pulse's high time differs from pw by this constant
let width_offset = {$run}.raw_width_s - 400e-9

* pulse width at which the decision turns, by bisection
let low = settle - 10e-9
let high = settle + 10e-9
let searched = 1
let iteration = 0
while iteration < 11
  let middle = (low + high) / 2
  alterparam pw = $&middle
  let stop = 900e-9 + middle
  reset
  tran 0.05n $&stop 0 0.1n
  let last = length(v(decide)) - 1
  let decided = v(decide)[last]
  let validated = v(valid)[last]
  set run = $curplot
  setplot const
  let decided = {$run}.decided
  let validated = {$run}.validated
  if validated lt level18
    let searched = 0
  end
  if decided gt level18
    let high = middle
  else
    let low = middle
  end
  let iteration = iteration + 1
end

let good = 1
if settle le 0
  let good = 0
end
if width_offset le -1e-9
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
    * pulse high time at the turning point minus the settling time
    let decision_error_ns = ((low + high) / 2 + width_offset - settle) * 1e9
    print decision_error_ns
  end
end
.endc
.end
