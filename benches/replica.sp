replica settling against the gate network it copies
.include $ROOT/cells/trsw_top.spice
.include $ROOT/benches/replica_drive.inc

.param edges=1

* the gate network that the replica copies: a switch core with its bypass held on, and no rf
* the transmit series gates rise at the first control edge, the receive ones at the second
VCTRL ctrl_src 0 PWL(0 0 20n 0 20.2n {vdd*edges} 420n {vdd*edges} 420.2n 0)
RCTRL ctrl_src ctrl 200
RANT ant 0 50
RTX tx 0 50
RRX rx 0 50
XCORE ant tx rx ctrl vdd18 vdd18 vddh 0 trsw_core

.control
set num_threads=1
save pulse start decide valid xrep.rep xrep.fire xrep.cmp_a xrep.cmp_b half18 halfh ninety ctrl
+ xcore.gsc_tx xcore.gsc_rx
+ xcore.xthtx.xdrawn.gs1 xcore.xthtx.xdrawn.gs2 xcore.xthtx.xdrawn.gs3 xcore.xthtx.xdrawn.gs4
+ xcore.xthrx.xdrawn.gs1 xcore.xthrx.xdrawn.gs2 xcore.xthrx.xdrawn.gs3 xcore.xthrx.xdrawn.gs4

* settling at code 31, the width at code 0, and the gate network's rise after each control edge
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

* the level that the followers bring the series gates to is read on the common gate node 300 ns
* after the edge, and each of the four gates is timed to 90% of it from the control edge
let gate_level_tx = -1
let gate_level_rx = -1
meas tran gate_level_tx find v(xcore.gsc_tx) at=320n
meas tran gate_level_rx find v(xcore.gsc_rx) at=720n
let target_tx = 0.9 * gate_level_tx
let target_rx = 0.9 * gate_level_rx
let rise_tx = vector(4)
let rise_rx = vector(4)
let rise = -1
meas tran rise trig v(ctrl) val=$&level18 rise=1 targ v(xcore.xthtx.xdrawn.gs1) val=$&target_tx rise=1
let rise_tx[0] = rise
let rise = -1
meas tran rise trig v(ctrl) val=$&level18 rise=1 targ v(xcore.xthtx.xdrawn.gs2) val=$&target_tx rise=1
let rise_tx[1] = rise
let rise = -1
meas tran rise trig v(ctrl) val=$&level18 rise=1 targ v(xcore.xthtx.xdrawn.gs3) val=$&target_tx rise=1
let rise_tx[2] = rise
let rise = -1
meas tran rise trig v(ctrl) val=$&level18 rise=1 targ v(xcore.xthtx.xdrawn.gs4) val=$&target_tx rise=1
let rise_tx[3] = rise
let rise = -1
meas tran rise trig v(ctrl) val=$&level18 fall=1 targ v(xcore.xthrx.xdrawn.gs1) val=$&target_rx rise=1
let rise_rx[0] = rise
let rise = -1
meas tran rise trig v(ctrl) val=$&level18 fall=1 targ v(xcore.xthrx.xdrawn.gs2) val=$&target_rx rise=1
let rise_rx[1] = rise
let rise = -1
meas tran rise trig v(ctrl) val=$&level18 fall=1 targ v(xcore.xthrx.xdrawn.gs3) val=$&target_rx rise=1
let rise_rx[2] = rise
let rise = -1
meas tran rise trig v(ctrl) val=$&level18 fall=1 targ v(xcore.xthrx.xdrawn.gs4) val=$&target_rx rise=1
let rise_rx[3] = rise
let rise_all = vector(8)
let k = 0
while k < 4
  let rise_all[k] = rise_tx[k]
  let rise_all[k + 4] = rise_rx[k]
  let k = k + 1
end
let rise_min = vecmin(rise_all)
let rise_max = vecmax(rise_all)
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
let gate_level_tx = {$run}.gate_level_tx
let gate_level_rx = {$run}.gate_level_rx
let rise_min = {$run}.rise_min
let rise90 = {$run}.rise_max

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
if gate_level_tx le 0
  let good = 0
end
if gate_level_rx le 0
  let good = 0
end
if rise_min le 0
  let good = 0
end

if good gt 0
  let replica_settle_ns = settle * 1e9
  let replica_tau_ns = settle * 1e9 / 2.303
  let rise90_ns = rise90 * 1e9
  let track_ratio = settle / rise90
  let width0_ns = width0 * 1e9
  let width31_ns = width31 * 1e9
  print replica_settle_ns replica_tau_ns rise90_ns track_ratio gate_level_tx gate_level_rx width0_ns width31_ns
end
.endc
.end
