bypassed gate time constant and follower reach of the series branch
.include $ROOT/cells/trsw_top.spice
VDDH vddh 0 {vddh}

* drives through 1k with 1 ns edges: series off at 22 ns, on again at 1002 ns,
* the bypass enabled 2 ns ahead of each drive edge
VGS gs_src 0 PWL(0 {vddh} 22n {vddh} 23n 0 1002n 0 1003n {vddh})
VGH gh_src 0 PWL(0 0 22n 0 23n {vddh} 1002n {vddh} 1003n 0)
VEN en_src 0 PWL(0 0 20n 0 21n {vddh} 500n {vddh} 501n 0 1000n 0 1001n {vddh} 1600n {vddh} 1601n 0)
RGS gs_src gs 1k
RGH gh_src gh 1k
REN en_src en 1k

XTH ant rf gs_th gsc_th gh ghc vddh 0 trsw_throw_with_wells

* ammeters at both series gate pins, so that the gate charge leaves out the bypass body current,
* which enters GSC and leaves again through GS while the enable is high
VQGS gs gs_th 0
VQGSC gsc gsc_th 0

XBS gs gsc en vddh 0 trsw_bypass_with_wells
XBH gh ghc en vddh 0 trsw_bypass_with_wells
RANT ant 0 50
RRF rf 0 50

* follower current with the gate node held at 60% of VDDH
VFA fa 0 {vddh}
VFEN fen 0 {vddh}
VFB fb 0 {0.6 * vddh}
XBF fa fb fen vddh 0 trsw_bypass_with_wells

.control
set num_threads=1

op
let follower_ua = 1e6 * (-i(VFA))
if follower_ua > 0
  print follower_ua
end

save vddh gs_src gs xth.xdrawn.gs1 xth.xdrawn.gs4 VQGS#branch VQGSC#branch
tran 0.5n 1.7u 0 0.5n
let vh = v(vddh)[0]
let half = 0.5 * vh
let fall_level = 0.368 * vh

* falling edge: the bypass is a plain resistor here
let t_fall1 = -1
let t_fall4 = -1
meas tran t_fall1 trig v(gs_src) val=$&half fall=1 targ v(xth.xdrawn.gs1) val=$&fall_level fall=1
meas tran t_fall4 trig v(gs_src) val=$&half fall=1 targ v(xth.xdrawn.gs4) val=$&fall_level fall=1

* gate charge of the series stack over the falling edge
let gate_current = -(VQGS#branch + VQGSC#branch)
let charge = -1
meas tran charge integ gate_current from=22n to=480n

if t_fall1 > 0 & t_fall4 > 0 & charge > 0 & op1.follower_ua > 0
  let tau_ns = 1e9 * (t_fall1 + t_fall4 + abs(t_fall1 - t_fall4)) / 2
  print tau_ns

  * the one-shot ends when a replica of this network reaches 90%
  let width = 2.303 * tau_ns * 1e-9
  let t_end = 1002.5n + width
  let v_end1 = -1
  let v_end4 = -1
  meas tran v_end1 find v(xth.xdrawn.gs1) at=$&t_end
  meas tran v_end4 find v(xth.xdrawn.gs4) at=$&t_end
  if v_end1 > 0 & v_end4 > 0
    let gate_frac = (v_end1 + v_end4 - abs(v_end1 - v_end4)) / 2 / vh
    print gate_frac
  end

  * current that a 40 ns rc budget assumes with the node at 60%
  let cg_pf = 1e12 * charge / vh
  let budget_ua = 1e6 * 0.4 * vh / (40e-9 / (cg_pf * 1e-12))
  let follower_margin = op1.follower_ua / budget_ua
  print cg_pf follower_margin
end
.endc
.end
