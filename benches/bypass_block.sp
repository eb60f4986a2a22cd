bypassed time constant of the series gate network through the drawn bypass stack
.include $ROOT/cells/trsw_pwell.spice
.include $ROOT/cells/trsw_dnwell.spice
* the drawn cell with its well junctions at the drawn areas, as in the top level
.include $ROOT/cells/trsw_top.spice
VDDH vddh 0 {vddh}

* the load is the series gate network of a throw, on its schematic, with its rf ports terminated
.include $ROOT/cells/trsw_throw.spice
XTH ant rf gs_th gsc gh ghc vddh 0 trsw_throw_with_wells
VQGS gs gs_th 0
VGH gh 0 {vddh}
RANT ant 0 50
RRF rf 0 50

* the drive falls through 1k at 22 ns with the bypass enabled from 20 ns
VGS gs_src 0 PWL(0 {vddh} 22n {vddh} 23n 0)
VEN en_src 0 PWL(0 0 20n 0 21n {vddh})
RGS gs_src gs 1k
REN en_src en 1k
XBS gs gsc en vddh 0 trsw_bypass_with_wells

.control
set num_threads=1
save vddh gs_src xth.xdrawn.gs1 xth.xdrawn.gs4
tran 0.2n 400n 0 0.2n
let vh = v(vddh)[0]
let half = 0.5 * vh
let fall_level = 0.368 * vh
let t_fall1 = -1
let t_fall4 = -1
meas tran t_fall1 trig v(gs_src) val=$&half fall=1 targ v(xth.xdrawn.gs1) val=$&fall_level fall=1
meas tran t_fall4 trig v(gs_src) val=$&half fall=1 targ v(xth.xdrawn.gs4) val=$&fall_level fall=1
if t_fall1 > 0 & t_fall4 > 0
  let tau_ns = 1e9 * (t_fall1 + t_fall4 + abs(t_fall1 - t_fall4)) / 2
  print tau_ns
end
.endc
.end
