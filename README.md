# sabre_trswitch

sabre_trswitch is a 2 GHz single-pole double-throw transmit/receive switch for a low-power TDD
radio on SKY130, delivered as a hard macro. Each throw is a stacked series branch and a stacked
shunt branch of nfet_g5v0d10v5 devices in deep n-well, every gate behind its own res_high_po
resistor and a large common gate resistor, so that the RF path sees a high impedance at every
gate. The gate networks are therefore slow (over 1 us with the bypass off). At every control edge
a one-shot turns on a narrow nfet_g5v0d10v5 bypass stack across each common gate resistor, and the
gates charge through a low resistance while the switch changes state. At power-up a
successive-approximation search sets the one-shot width to just exceed the settling time of a
scaled replica of the bypassed gate network, and then stops its clock.

```
 CTRL ──┬────────────► level shifter ── gate drives ──┬──────────────┐
        │                                             ▼              ▼
  TX ───┼──────── throw TX (series 4x, shunt 4x) ── ANT ── throw RX ──────── RX
        │                 ▲ bypass x2                      ▲ bypass x2
        │                 └──────── EN ◄── level shifter ◄─┴────────┐
        ▼                                                           │
   one-shot (edge detector, timing capacitor, 5-bit current DAC) ── PULSE
     ▲ CODE[4:0]   ▲ FIRE                        │
     │             │                             ├─► START ─► replica RC ─┐
  trsw_cal (SAR, clock gate) ◄── DECIDE, VALID ◄─┴─► STROBE ─► comparator ◄┘ 0.9 VDDH
     ▲ CLK, RST_N, CTRL                  IBIAS ─► DAC mirror
     └─► CAL_DONE, CAL_CODE[4:0], CAL_ERR
```

## Results

The figures below come from `signoff run` and `signoff sim` of the benches in `signoff/`, run by
the project on 2026-12-21, and give the worst of the four corners of the locked rows. The throw
and the bypass stack are drawn: the throw is simulated on the project's extraction (fingers
merged, Magic's linear well capacitance left to the junction leaves) and the bypass stack on
Magic's own netlist, which counts its wells twice. The extraction is capacitance only, so the
drawn series path's straps and vias (0.211 ohm, about 0.016 dB, from `make extract`) are not in
the extracted loss. Every other block is its schematic. Each row names its bench.

| figure | limit | result | worst at | source | bench |
| --- | --- | --- | --- | --- | --- |
| whole circuit calibrates and switches | works | works at every corner | | extracted throw and bypass | switching |
| turn-on time, control at 50% to envelope at 90% | <= 250 ns (stretch 150 ns) | 71.2 ns | ss_1v62_85 | extracted throw and bypass | switching |
| turn-on after a second edge at 80% of the pulse | <= 250 ns | 51.4 ns | ss_1v62_85 | extracted throw and bypass | switching |
| insertion loss at 2 GHz, bypass off | <= 1.5 dB | 1.422 dB | ss_1v62_85 | extracted throw and bypass | sparam |
| isolation at 2 GHz | >= 20 dB | 26.8 dB | ss_1v62_85 | extracted throw and bypass | sparam |
| input 1 dB compression at 2 GHz | >= 20 dBm | not yet measured from settled bias (the 15 and 24 dBm starts are still to be found) | | extracted throw and bypass | compression |
| calibration cycles | <= 80 | 34 | every corner | schematic | calibration |
| width at the settled code less settling time | >= 0 | 1.46 ns (0.21 ns over ten mismatch samples) | ff_1v98_85 | schematic | calibration |
| settling time less width one code below | >= 0 | 0.97 ns (0.35 ns over ten mismatch samples) | ss_1v62_85 | schematic | calibration |
| static current, both supplies, IBIAS counted | <= 20 uA | 3.24 uA | tt_1v80_27 | schematic | static |
| model agreement, second harmonic | <= 15%, stretch <= -55 dBc | not built | | | |

The loss stays above its settled value after each edge, because the bypass follower stops a
rising series gate near VDDH less a threshold and the common gate resistor finishes the edge: 0.27
to 0.37 dB above it 100 ns after the edge and 0.17 to 0.30 dB 400 ns after it over the corners
(switching bench). P1dB is interpolated between the small-signal gain and the gains at the ends
of runs held at 15, 20 and 24 dBm, each started from node voltages stored in `benches/settled/`
(found by `tools/settle_bias.py`) and held for 550 ns, whose off common gate nodes, p-wells and
deep n-wells must move by no more than 3 mV over the last 500 ns. When the gain has not fallen by
1 dB at 24 dBm, 24 dBm is printed as a lower bound (`ip1db_lower_bound = 1`). The 20 dBm stress
figures and the second harmonic at 15 dBm come from the same runs. With settled bias the off
transmit shunt stack's gates rise 0.27 V above their threshold at the peaks of a 20 dBm swing at
ff_1v98_85 (stack bench), which stands in the pending list with the other open items. The
calibration logic passes its own bench and its reset test in Icarus. The drawn throw and bypass
stack pass DRC, LVS and their own rows (throw on-resistance at most 8.14 ohm, bypassed time
constant at most 32.0 ns with a throw's series gate network as load), and the planted gate
contact on the wrong net is caught by LVS.

## Ports

| port | direction | level | function |
| --- | --- | --- | --- |
| ANT, TX, RX | RF | 0 V DC | 50 ohm ports, DC-coupled to the terminations |
| CTRL | input | 1.8 V | high connects TX to ANT, low connects RX to ANT |
| CLK | input | 1.8 V | 10 MHz calibration clock |
| RST_N | input | 1.8 V | low holds the logic in reset; calibration starts when it rises |
| IBIAS | input | | 2 uA into the pin, from VDD18 |
| CAL_DONE | output | 1.8 V | high once the code has settled and the clock is stopped |
| CAL_CODE[4:0] | output | 1.8 V | the settled code |
| CAL_ERR | output | 1.8 V | high when the search ended at either end of the range; the code is then 31 |
| VDD18, VDDH, VSS | supply | | 1.8 V and 3.3 V within 10%, ground |

RST_N must rise only after both supplies are within range and IBIAS has settled. A bias current
that is still rising during the first trial lengthens that trial's width and can clear a bit that
should stay set, which gives a short code with CAL_ERR low. With VDD18 absent the level shifters
rest with the receive throw selected and the bypass off. CTRL should be held still until CAL_DONE
rises; an edge during calibration voids the trial in progress, which is then repeated.

## Make targets

| target | does |
| --- | --- |
| `make typical` | the whole switch and its calibration at tt_1v80_27, then S-parameters and compression: prints switching time, insertion loss, isolation and the second harmonic at 15 dBm |
| `make cal CORNER=ss_1v62_m40` | the start-up calibration at one corner, with the settled code |
| `make layout` | draws the throw and the bypass stack with their Magic Tcl scripts into `build/layout/` |
| `make extract` | extracts both cells, makes the project's extraction of the throw, prints the series path's strap resistance and runs the S-parameter bench on the drawn throw at the four corners |
| `make test` | the measures' tests, then `signoff run` on each configuration (the throw, the bypass stack, then the whole macro), then the pending list and each bench's run time |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, run outside CI |
| `make sweeps` | the compression bench from settled bias at every corner and crossing, into `doc/sweeps.rst`; a corner without stored settled starts is searched first with `tools/settle_bias.py`, which takes tens of minutes a level |
| `make model datasheet` | not built yet; each stops with a message and stands in `signoff/pending` |

`make typical` and `make test` install what they need (a Python virtual environment with numpy,
scipy and scikit-rf, the logic compiled by Icarus Verilog, and the drawn cells with their
extraction). ngspice, Icarus Verilog, Magic, Netgen, KLayout (with its Python module at
`$PYTHON_EXE`) and `signoff` come with the machine.

## Sign-off

`signoff` is the sign-off tool that this project needs; it is not part of the project. `signoff
run signoff/trswitch.toml` runs every bench at the corners of the locked rows, over mismatch
samples where a row asks for them, plus the planted faults. `signoff/trsw_throw.toml` and
`signoff/trsw_bypass.toml` check each drawn cell (DRC, LVS, extraction and one row on the cell
alone) with its own planted fault. Each run ends with its verdict, the whole macro's last, and
only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the specification that are
not built yet, stand in `signoff/pending` with their figures and reasons, which gives `SIGNOFF
OPEN`.

## Layout of the repository

| folder | holds |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and `trsw_top.spice`, which wires them and puts the well junctions beside each drawn cell |
| `layout/` | the Magic Tcl scripts that draw the throw and the bypass stack |
| `rtl/` | the calibration logic in SystemVerilog |
| `benches/` | ngspice decks, their post scripts, the switching bench's runner, the runner of the held compression and stack benches with their stored settled starts (`benches/settled/`), and the logic's command benches |
| `trsw_measures/` | the measures in Python: envelope and turn-on time, tones and harmonics, S-parameters, compression, and the figures of the switching, compression and calibration benches |
| `tests/` | the measures' tests and inputs, the logic benches and the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tools/` | the project's extraction of the drawn throw, its strap resistance, the layout pictures, the bench time report, the crossings configuration, the settled-bias search and the compression sweeps |
| `doc/` | the design review table, the design notes and pictures of the drawn cells |
