throw on-resistance and through loss at 2 GHz, the throw alone
.include $ROOT/cells/trsw_pwell.spice
.include $ROOT/cells/trsw_dnwell.spice
* the drawn cell with its well junctions at the drawn areas, as in the top level
.include $ROOT/cells/trsw_top.spice
VDDH vddh 0 {vddh}

* series on, shunt off, both gate drives through 1k
VON on_src 0 {vddh}
RONS on_src on_gs 1k
RONH 0 on_gh 1k

* on-resistance: 1 mA through the series stack
ITEST 0 ant_r DC 1m
VRET rf_r 0 0
XRON ant_r rf_r on_gs gsc_r on_gh ghc_r vddh 0 trsw_throw_with_wells

* loss between 50 ohm ports
VP1 ant_s 0 DC 0 AC 1 portnum 1 z0 50
VP2 rf_s 0 DC 0 AC 0 portnum 2 z0 50
XSP ant_s rf_s on_gs gsc_s on_gh ghc_s vddh 0 trsw_throw_with_wells

.control
set num_threads=1

op
let ron_ohm = (v(ant_r) - v(rf_r)) / 1m
if ron_ohm > 0
  print ron_ohm
end

sp lin 1 2e9 2e9
let s21 = abs(s_2_1)
if s21 > 0 & s21 < 1
  let through_loss_db = -20 * log10(s21)
  print through_loss_db
end
.endc
.end
