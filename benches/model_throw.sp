throw channel conductance against gate voltage, and throw capacitances against voltage at 2 GHz
.include $ROOT/cells/trsw_top.spice
VDDH vddh 0 {vddh}

* series channel: 10 mV across the stack, its gate swept, the shunt off
VGS gs_src 0 0
RGS gs_src gs_s 1k
VTS ant_s 0 10m
VRS rf_s 0 0
XSER ant_s rf_s gs_s gsc_s 0 ghc_s vddh 0 trsw_throw_with_wells

* shunt channel: 10 mV on the port, the antenna open, the series off
VGH gh_src 0 0
RGH gh_src gh_h 1k
VTH rf_h 0 10m
XSHU ant_h rf_h 0 gsc_h gh_h ghc_h vddh 0 trsw_throw_with_wells

* off throw: the antenna driven at an offset, the port returned to ground through an ammeter
VOFFH off_gh_src 0 {vddh}
ROFFH off_gh_src off_gh 1k
VAO ant_o 0 DC 0 AC 1
VRO rf_o 0 0
XOFF ant_o rf_o 0 gsc_o off_gh ghc_o vddh 0 trsw_throw_with_wells

* on throw: both ports driven together at an offset
VONS on_gs_src 0 {vddh}
RONS on_gs_src on_gs 1k
VAN ant_n 0 DC 0 AC 1
XON ant_n ant_n on_gs gsc_n 0 ghc_n vddh 0 trsw_throw_with_wells

.control
set num_threads=1

* the last level is VDDH
op
set run = $curplot
setplot const
let vh = {$run}.vddh
let levels = vector(12)
let levels[0] = 0
let levels[1] = 0.4
let levels[2] = 0.5
let levels[3] = 0.6
let levels[4] = 0.7
let levels[5] = 0.8
let levels[6] = 0.9
let levels[7] = 1.0
let levels[8] = 1.3
let levels[9] = 1.8
let levels[10] = 2.5
let levels[11] = vh
let k = 0
while k < 12
  let level = levels[k]
  alter VGS dc = $&level
  alter VGH dc = $&level
  op
  let gate_v = const.level
  let series_g = i(VRS) / 10m
  let shunt_g = -i(VTH) / 10m
  echo "gate_v_$&k = $&gate_v"
  echo "series_g_$&k = $&series_g"
  echo "shunt_g_$&k = $&shunt_g"
  setplot const
  let k = k + 1
end

* positive offsets reverse-bias every junction; past -0.4 V the drain junctions nearest the
* antenna would conduct at dc, which the floating wells never let them do at 2 GHz
let offsets = vector(7)
let offsets[0] = -0.4
let offsets[1] = 0
let offsets[2] = 0.4
let offsets[3] = 0.8
let offsets[4] = 1.2
let offsets[5] = 1.6
let offsets[6] = 2.0
let omega = 2 * pi * 2e9
let k = 0
while k < 7
  let offset = offsets[k]
  alter VAO dc = $&offset
  alter VAN dc = $&offset
  ac lin 1 2e9 2e9
  let offset_v = const.offset
  let series_c = imag(i(VRO)) / const.omega
  let ant_c = imag(-i(VAO) - i(VRO)) / const.omega
  let on_c = imag(-i(VAN)) / const.omega
  echo "offset_v_$&k = $&offset_v"
  echo "series_c_$&k = $&series_c"
  echo "ant_c_$&k = $&ant_c"
  echo "on_c_$&k = $&on_c"
  setplot const
  let k = k + 1
end
.endc
.end
