decision error of the replica comparator in time
.include $ROOT/cells/trsw_top.spice
.include $ROOT/benches/replica_drive.inc

.control
set num_threads=1
save pulse start decide valid xrep.rep xrep.fire xrep.cmp_a xrep.cmp_b half18 halfh ninety

* settling at code 31 and the width at code 0
tran 0.05n 870n 0 0.5n
let level18 = v(half18)[0]
let levelh = v(halfh)[0]
let level90 = v(ninety)[0]
let raw_settle_s = -1
let raw_width31_s = -1
let raw_width0_s = -1
meas tran raw_settle_s trig v(start) val=$&levelh rise=1 targ v(xrep.rep) val=$&level90 rise=1
meas tran raw_width31_s trig v(pulse) val=$&level18 rise=1 td=340n targ v(pulse) val=$&level18 fall=1 td=340n
meas tran raw_width0_s trig v(pulse) val=$&level18 rise=1 td=790n targ v(pulse) val=$&level18 fall=1 td=790n
let raw_decide = -1
let raw_valid = -1
meas tran raw_decide find v(decide) at=780n
meas tran raw_valid find v(valid) at=780n

set run = $curplot

* later runs replace the current plot, so the search keeps its vectors in const
setplot const
let level18 = {$run}.level18
let levelh = {$run}.levelh
let settle = {$run}.raw_settle_s
let width31 = {$run}.raw_width31_s
let width0 = {$run}.raw_width0_s
let decide_long = {$run}.raw_decide
let valid_long = {$run}.raw_valid

let good = 1
if settle le 0
  let good = 0
end
if width0 le 0
  let good = 0
end
if width31 le width0
  let good = 0
end
* the long trial must have decided before the second fire
if width31 gt 330e-9
  let good = 0
end
if decide_long lt level18
  let good = 0
end
if valid_long lt level18
  let good = 0
end

* the search runs at the code whose width at 2 uA lies nearest the settling time, and moves the
* width smoothly with the bias current; every run measures its own width, and the turning point
* lies between the longest width judged unsettled and the shortest judged settled
let code = 16
if good gt 0
  let code = floor((settle - width0) / ((width31 - width0) / 31) + 0.5)
end
if code lt 0
  let code = 0
end
if code gt 31
  let code = 31
end
let bit4 = floor(code / 16)
let bit3 = floor(code / 8) - 2 * bit4
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
alterparam b4 = $&bit4
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
alterparam tsecond = 10u

* pulse edges lie 0.92 ns after fire at 2 uA; the late grid starts 4 ns ahead of the end
let fire_delay = 0.92e-9
let bias = 2e-6
let bias_low = 0.4e-6
let bias_high = 8e-6
let bias_last = 0
let width_last = 0
let slope = -8e-3
let target = settle
let reach = 0.1e-9
let settled_width = 1
let settled_bias = 0
let settled_input = 0
let unsettled_width = 0
let unsettled_bias = 0
let unsettled_input = 0
let searched = 1
let resolved = 0
let iteration = 0
let improved = 1
while iteration < 12
  if resolved eq 0
    let end_guess = 350e-9 + fire_delay + target
    alterparam ibias = $&bias
    alterparam tend = $&end_guess
    let stop = end_guess + 140e-9
    reset
    * the stores between the preamplifier stages float while the replica charges. 2 ns steps there
    * moved the latch input by half a volt at ff_1v98_85, as much as 15 mV at the preamplifier's
    * input, so the step is held to 0.5 ns
    tran 0.05n $&stop 0 0.5n
    let last = length(v(decide)) - 1
    let decided = v(decide)[last]
    let validated = v(valid)[last]
    let width = -1
    let fall = -1
    let fired = -1
    meas tran width trig v(pulse) val=$&const.level18 rise=1 td=340n targ v(pulse) val=$&const.level18 fall=1 td=340n
    meas tran fall when v(pulse)=$&const.level18 fall=1 td=340n
    meas tran fired when v(xrep.fire)=$&const.levelh rise=1 td=$&end_guess
    let input = 0
    if fired gt 0
      let sample_at = fired - 1e-9
      let input_a = 0
      let input_b = 0
      meas tran input_a find v(xrep.cmp_a) at=$&sample_at
      meas tran input_b find v(xrep.cmp_b) at=$&sample_at
      let input = input_a - input_b
    end
    set run = $curplot
    setplot const
    let decided = {$run}.decided
    let validated = {$run}.validated
    let width = {$run}.width
    let fall = {$run}.fall
    let input = {$run}.input
    if validated lt level18
      let searched = 0
    end
    if width le 0
      let searched = 0
    end

    * only a run whose pulse ended inside the fine grid may bound the turning point
    let inside = 0
    if fall gt end_guess - 3.7e-9 & fall lt end_guess + 1.5e-9
      let inside = 1
    end
    let improved = 0
    if decided gt level18
      if inside gt 0 & width lt settled_width
        let settled_width = width
        let settled_bias = bias
        let settled_input = input
        let improved = 1
      end
    else
      if inside gt 0 & width gt unsettled_width
        let unsettled_width = width
        let unsettled_bias = bias
        let unsettled_input = input
        let improved = 1
      end
    end
    * outside the grid the 0.5 ns step rounds the width, so only runs inside it set the slope
    if inside gt 0
      if bias_last gt 0
        if abs(bias - bias_last) gt 1e-12 & abs(width - width_last) gt 1e-12
          let slope = (width - width_last) / (bias - bias_last)
        end
      end
      let bias_last = bias
      let width_last = width
    end

    * next width: where the latch input crosses zero between the two sides once both are known,
    * kept a quarter of the way in from either end, and halfway once they lie within 60 ps, where
    * the latch's own offset decides; else past the settling time by a reach that doubles while
    * the same side comes back
    if settled_bias gt 0 & unsettled_bias gt 0
      let span = settled_width - unsettled_width
      if abs(span) lt 0.02e-9
        let resolved = 1
      end
      let target = unsettled_width + span / 2
      if settled_input gt unsettled_input & span gt 0.06e-9
        let target = unsettled_width - span * unsettled_input / (settled_input - unsettled_input)
      end
      if target lt unsettled_width + span / 4
        let target = unsettled_width + span / 4
      end
      if target gt settled_width - span / 4
        let target = settled_width - span / 4
      end
      let bias = unsettled_bias + (settled_bias - unsettled_bias) * (target - unsettled_width) / span
      * a run that missed the interval steers the next one from itself towards the far end
      if improved eq 0 & inside gt 0
        let target = unsettled_width + span / 2
        if decided gt level18 & width gt settled_width
          let bias = bias_last + (unsettled_bias - bias_last) * (width - target) / (width - unsettled_width)
        end
        if decided lt level18 & width lt unsettled_width
          let bias = bias_last + (settled_bias - bias_last) * (target - width) / (settled_width - width)
        end
      end
    else
      if decided gt level18
        let target = settle - reach
      else
        let target = settle + reach
      end
      if inside gt 0
        let reach = reach * 2
      end
      let bias = bias + (target - width) / slope
    end
    if bias lt bias_low
      let bias = bias_low
    end
    if bias gt bias_high
      let bias = bias_high
    end
  end
  let iteration = iteration + 1
end

* near some bias currents the one-shot's width jumps by up to 0.7 ns, and the search cannot place a
* run between the two sides. the turning point is then where the latch input crosses zero between
* the nearest run on each side, which leaves out the latch's own offset
let interpolated = 0
if good gt 0 & searched gt 0 & resolved eq 0 & settled_bias gt 0 & unsettled_bias gt 0
  let span = settled_width - unsettled_width
  if span gt 0 & span lt 1e-9 & settled_input gt 0 & unsettled_input lt 0
    let interpolated = 1
  end
end
if good gt 0 & searched gt 0
  let replica_settle_ns = settle * 1e9
  let search_code = code
  if resolved gt 0
    * pulse high time at the turning point minus the settling time
    let decision_error_ns = ((settled_width + unsettled_width) / 2 - settle) * 1e9
    let search_bias_ua = (settled_bias + unsettled_bias) / 2 * 1e6
    print replica_settle_ns decision_error_ns search_code search_bias_ua interpolated
  end
  if interpolated gt 0
    let crossing = unsettled_width - span * unsettled_input / (settled_input - unsettled_input)
    let decision_error_ns = (crossing - settle) * 1e9
    let search_span_ns = span * 1e9
    print replica_settle_ns decision_error_ns search_code search_span_ns interpolated
  end
end
.endc
.end
