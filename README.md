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

The figures below come from `signoff run` of `signoff/trswitch.toml` on a clean clone on
2026-12-22, and give the worst of the four corners of the locked rows and of the power-up rows. `doc/datasheet.rst`, with
its plots, was written from the same run by `make datasheet`. The throw
and the bypass stack are drawn: the throw is simulated on the project's extraction (fingers
merged, Magic's linear well capacitance left to the junction leaves) and the bypass stack on
Magic's own netlist, which counts its wells twice. The extraction is capacitance only, so the
drawn series path's straps and vias (0.211 ohm, about 0.016 dB, from `make extract`) are not in
the extracted loss. Every other block is its schematic. Each row names its bench.

| figure | limit | result | worst at | source | bench |
| --- | --- | --- | --- | --- | --- |
| whole circuit calibrates and switches | works | works at every corner | | extracted throw and bypass | switching |
| turn-on time, control at 50% to envelope at 90%, code found at the VDDH of use | <= 250 ns (stretch 150 ns) | 71.2 ns | ss_1v62_85 | extracted throw and bypass | switching |
| turn-on after a second edge at 80% of the pulse | <= 250 ns | 51.4 ns | ss_1v62_85 | extracted throw and bypass | switching |
| insertion loss at 2 GHz, bypass off | <= 1.5 dB | 1.422 dB | ss_1v62_85 | extracted throw and bypass | sparam |
| isolation at 2 GHz | >= 20 dB | 26.8 dB | ss_1v62_85 | extracted throw and bypass | sparam |
| input 1 dB compression at 2 GHz | >= 20 dBm | above 24 dBm (gain 0.46 dB down at 24 dBm) | ff_1v98_85 | extracted throw and bypass, settled bias | compression |
| second harmonic at 15 dBm, transistors | | -43.5 dBc (-42.4 dBc at ss_1v62_85 in the sweeps) | tt_1v80_27 | extracted throw and bypass, settled bias | compression |
| calibration cycles | <= 80 | 34 | every corner | schematic | calibration |
| width at the settled code less settling time | >= 0 | 1.46 ns (0.21 ns over ten mismatch samples) | ff_1v98_85 | schematic | calibration |
| settling time less width one code below | >= 0 | 0.97 ns (0.35 ns over ten mismatch samples) | ss_1v62_85 | schematic | calibration |
| width on a control edge after power-up less settling time, RST_N 2.25 us after the later supply | >= 0 | 0.87 ns | ff_1v98_85 | whole macro from 0 V, extracted throw and bypass | powerup |
| settling time less width one code below, after the same power-ups | >= 0 | 1.76 ns | ss_1v62_85 | whole macro from 0 V, extracted throw and bypass | powerup |
| the same excess with RST_N 1 us after the later supply | >= 0 | -6.58 ns, a listed miss (code 8) | ff_1v98_85 | whole macro from 0 V, extracted throw and bypass | powerup |
| comparator decision error in time | within 0.08 ns (3 sigma at the slow corners) | 0.034 ns (3 sigma 0.077 ns) | ss_1v62_m40 | schematic | decision |
| static current, both supplies, IBIAS counted | <= 20 uA | 3.24 uA | tt_1v80_27 | schematic | static |
| model turn-on against the transistors' | <= 15% | 5.97% | tt_1v80_27 | model, and extracted throw and bypass | model |
| second harmonic at 15 dBm, model | stretch <= -55 dBc | -36.99 dBc, missed | tt_1v80_27 | model | model |
| calibration logic, routed | no violations, no negative slack with a 5% derate | 0 violations, setup slack 9.39 ns, hold slack 0.080 ns | fast corner (hold) | OpenROAD flow | flow |

The loss stays above its settled value after each edge, because the bypass follower stops a
rising series gate near VDDH less a threshold and the common gate resistor finishes the edge: 0.27
to 0.37 dB above it 100 ns after the edge and 0.17 to 0.30 dB 400 ns after it over the corners
(switching bench). P1dB is interpolated between the small-signal gain and the gains at the ends
of runs held at 15, 20 and 24 dBm, each started from node voltages stored in `benches/settled/`
(found by `tools/settle_bias.py`) and held for 550 ns, whose off common gate nodes, p-wells and
deep n-wells must move by no more than 3 mV over the last 500 ns. When the gain has not fallen by
1 dB at 24 dBm, 24 dBm is printed as a lower bound (`ip1db_lower_bound = 1`). The 20 dBm stress
figures and the second harmonic at 15 dBm come from the same runs. Each held run starts from a
copy of its stored state that is corrected to land on it after four periods, because `.ic` cannot
set the FETs' internal body nodes. No source in a held run has a breakpoint, because a breakpoint
shifts the 15 ps time grid against the tone and the settled bias depends on that phase by tens of
millivolts, so the junction reference that turns a forward bias into a current is swept in a deck
of its own. With settled bias the off transmit shunt stack's gates rise 0.27 V above their
threshold at the peaks of a 20 dBm swing at ff_1v98_85 (stack bench). Three attempts within the
architecture did not close it (best -0.159 V), so the row stands in the pending list as out of
reach, and the design notes give its mechanism. The
calibration logic passes its own bench and its reset test in Icarus. The drawn throw and bypass
stack pass DRC, LVS and their own rows (throw on-resistance at most 8.14 ohm, bypassed time
constant at most 32.0 ns with a throw's series gate network as load), and the planted gate
contact on the wrong net is caught by LVS.

## Model

`model/trsw_spdt.va` is a continuous-time Verilog-A model of the switch and its calibration,
compiled by OpenVAF and loaded by ngspice. Each throw is a series and a shunt channel conductance
with the off capacitances across and beside it. A channel's conductance is k times its gate
overdrive, smoothed over a width n below threshold and degraded by 1 + theta times the overdrive.
The off series stack, the antenna side and the port side of each throw are charges whose
capacitance is c0 + c1 v + c2 v^2, so the off stacks give the second harmonic. Each gate network
is fed from its level shifter output through a resistance of its own, the output stage under
the load of both networks on that output, and then has two RC states, the common node and the
gates behind their per-gate resistors. The common resistor is always there, and while the one-shot is high the bypass adds a conductance whose ends
are clipped at VDDH less the follower's threshold. A rising gate therefore stops near that level,
and the common resistor finishes the edge after the pulse. The level shifters flip a sharp output
when a lagged copy of their input crosses half way, at the delay of the output's direction. The
one-shot is a ramp, emptied by the difference of two lagged copies of CTRL at every edge and then
charged towards twice its threshold, so that it crosses the threshold one width later. The width
is width0 plus the code times width_step, and the calibrated code is the smallest whose width
exceeds the replica's settling time.

The model bench fits every parameter at the corner it is given, from short runs of the blocks
(schematic blocks, the drawn throw on its project extraction and the drawn bypass stack on
Magic's netlist), and writes them to `model_params.json` in its run folder.

| parameters | meaning | from |
| --- | --- | --- |
| series_k, series_vth, series_n, series_theta (and shunt_) | channel conductance against gate voltage | a throw's stack at 10 mV, gate at twelve levels from 0 V to VDDH (model_throw.sp) |
| series_c0..2, ant_c0..2, port_c0..2 | capacitances against voltage at 2 GHz | an off throw and an on throw at offsets from -0.4 to 2.0 V (model_throw.sp) |
| ls_rise, ls_fall | level shifter delay to a rising and a falling output | the core with its bypass held on (model_gates.sp) |
| series_tau_common, shunt_tau_common | common gate resistor time constants | the core with its bypass held off, 63.2% of VDDH (model_gates.sp) |
| series_tau_gate, shunt_tau_gate | per-gate time constants | a lone throw with its common nodes stepped through 50 ohm (model_gates.sp) |
| series_tau_drive, shunt_tau_drive | level shifter output resistance times the gate capacitance | the remainder of the core's bypassed fall once the bypass stack is fitted, with the output stepped ideally at its edge (model_gates.sp) |
| series_tau_bypassed, shunt_tau_bypassed | bypassed time constants, (RSE plus the stack's on resistance) times the gate capacitance | the core's falling gates with the bypass held on, to 36.8% of VDDH, with the measured level shifter output (CTRL_HB) as the network's input (model_gates.sp) |
| series_follower_vth, shunt_follower_vth | VDDH less the level where the follower stops | the core's rising gates 300 ns after the edge with the bypass held on (model_gates.sp) |
| width0, width_step | one-shot width law | the one-shot at codes 0, 8, 16 and 24 (model_oneshot.sp) |
| settle | replica settling time | the replica after a start edge (model_replica.sp) |

The time constants and the follower threshold are fitted by solving the model's own gate network
for the measured times and levels. The bypassed constants are solved with the level shifter's
recorded output as the input, so they leave out the output stage, which at ss_1v62_85 carries
about two thirds of the fall. The drive constants then take the rest of the fall from an ideal
step at the output's edge. The transistors' turn-on comes from the same bench's run of the
core with the one-shot at the calibrated code (receive on from a settled transmit state), and the
model's from the model at the same corner.

The figures below come from the model bench at tt_1v80_27, from the model with parameters fitted
to that corner's schematic and extracted blocks, beside the transistors of the same bench.

| figure | value | limit |
| --- | --- | --- |
| turn-on, receive on (model) | 58.64 ns | |
| turn-on, receive on (transistors, same bench) | 55.34 ns | |
| model turn-on against the transistors' | 5.97% | <= 15% |
| second harmonic at 15 dBm, 2 GHz (model) | -36.99 dBc | stretch <= -55 dBc |
| bypassed series gate time constant (fitted) | 10.02 ns | <= 40 ns |
| bypassed shunt gate time constant (fitted) | 4.31 ns | |
| level shifter drive constant, series and shunt (fitted) | 19.96 ns and 20.11 ns | |
| excess loss 100 ns after the edge, model and transistors | 0.118 dB and 0.266 dB | |
| calibrated code, width and replica settling time | 10, 69.37 ns and 68.16 ns | |

The model reads its loss as settled (within 0.1 dB) 295 ns after an edge. The transistors'
run is too short to show it, but their excess loss is 0.27 to 0.37 dB 100 ns after the edge and 0.17
to 0.30 dB 400 ns after it over the corners (switching bench), so the model settles its loss
sooner than the transistors.

The model's second harmonic misses the stretch goal. Its capacitance against voltage is taken with
the wells held at 0 V by their bias resistors, whereas at 2 GHz they float, so it may not be the
transistors' figure, and the compression bench reads -41.86 dBc from a 20 ns level of the
transistors at tt_1v80_27.

The model bench was run at four corners. The bypass bench drives the series gates through 1 kohm,
so its time constant also holds that source and the per-gate resistors. The last column solves
the fitted network for the same drive (1 kohm times the bypass bench's gate capacitance), and sits
3.7 to 5.6 ns below the bypass bench at every corner.

| corner | bypassed constant (model) | drive constant (model) | turn-on error | second harmonic | bypass bench | fitted network, bypass bench's drive |
| --- | --- | --- | --- | --- | --- | --- |
| tt_1v80_27 | 10.02 ns | 19.96 ns | 5.97% | -36.99 dBc | 30.90 ns | 26.45 ns |
| ss_1v62_85 | 12.82 ns | 27.23 ns | 7.85% | -38.11 dBc | 34.43 ns | 29.76 ns |
| ss_1v62_m40 | 10.92 ns | 18.54 ns | 1.42% | -39.55 dBc | 32.96 ns | 27.34 ns |
| ff_1v98_85 | 9.08 ns | 21.56 ns | 9.26% | -37.19 dBc | 29.03 ns | 25.33 ns |

With the planted bypass resistor ten times too large, the model bench at tt_1v80_27 fits a
bypassed time constant of 81.99 ns (model_bypassed_tau fails). The
transistors then do not reach 90% within 250 ns of the edge, so the agreement is not printed.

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

RST_N must rise at least 2.25 us after the later of VDD18, VDDH and IBIAS has reached its level. The
one-shot's bias line rises with VDD18 and is pulled down by 1 uA, so it settles about 2 us later at
ss_1v62_m40. A trial run before that has a long width and can clear a bit that should stay set,
which gives a short code with CAL_ERR low (powerup bench). With VDD18 absent the level shifters rest
with the receive throw selected and the bypass off. CTRL should be held still until CAL_DONE rises;
an edge during calibration voids the trial in progress, which is then repeated. The turn-on figures
hold for a code found at the VDDH of use, so RST_N is pulsed to calibrate again after VDDH has
moved.

## Calibration logic flow

`flow/run.sh` takes the calibration logic (`rtl/trsw_cal.sv`) through the stock
OpenROAD-flow-scripts on sky130hd, from synthesis with read_slang to the routed and filled block in
`build/flow/`, with the 10 MHz clock on `clk`. The block is 80 um square and holds 130 cells after
synthesis. The clock gate is kept as written (a latch and an AND gate), and the clock tree builder
gives the gated clock a tree of its own. The flow repairs timing at a slow and a fast corner, with
sky130_fd_sc_hd's ss_100C_1v60 and ff_n40C_1v95 Liberty, and keeps a hold margin of 0.1 ns. Each
tie cell (conb_1) is legalised with a free site on either side, because one placed against some
cells breaks the npc.2 spacing rule.

`flow/constraint.sdc` derates every cell and net delay by 5% (early 0.95, late 1.05). The five
asynchronous inputs (rst_n, ctrl, decide, valid and pulse) each enter a two-register synchroniser or
reset one, so their wire into the first stage is bounded to 10 ns and has no hold check. Outputs
have 20 ns of the period.

Once the flow has finished, the routed block (`6_final.odb`) is checked for routing DRC, with the
detailed router's checker, and for antenna violations. It is then timed in one OpenROAD session for
each corner, with that corner's Liberty alone, parasitics extracted afresh with the PDK's RC rules
(max at the slow corner, min at the fast one) and the derate applied. The derate is read back at
each corner as the ratio of derated to plain arrival on one register path, late and early, and the
smallest is reported. The flow bench prints these figures, and `make flow` runs the same script.

| figure | limit | result |
| --- | --- | --- |
| routing DRC and antenna violations | 0 | 0 |
| setup slack, slow corner | >= 0 ns | 9.39 ns |
| hold slack, slow corner | >= 0 ns | 0.199 ns |
| setup slack, fast corner | >= 0 ns | 9.81 ns |
| hold slack, fast corner | >= 0 ns | 0.080 ns |
| derate the slack was timed with | >= 5% | 5.0% |

The figures come from `signoff sim signoff/trswitch.toml flow`, run by the project on 2026-12-21,
which took 3.6 minutes (310 s of CPU time) on two threads. The worst setup path is the 10 ns bound
on an asynchronous input. Register paths have at least 27 ns of setup slack at the slow corner. The
worst hold check is the removal check of the synchronised reset at the fast corner. The
platform's KLayout DRC deck (`make drc` of OpenROAD-flow-scripts on the same build, outside the
bench) found no fault in the routed GDS.

![routed calibration logic, metal 1 to 5](doc/trsw_cal_flow.png)

The picture shows metal 1 to metal 5 and their vias of the same run's block, drawn by
`$PYTHON_EXE tools/flow_png.py build/flow/results/sky130hd/trsw_cal/base/6_final.gds
doc/trsw_cal_flow.png`.

## Make targets

| target | does |
| --- | --- |
| `make typical` | the whole switch and its calibration at tt_1v80_27, then S-parameters and compression: prints switching time, insertion loss, isolation and the second harmonic at 15 dBm |
| `make flow` | the calibration logic through the OpenROAD flow on sky130hd into `build/flow/`: prints its violations, the slack at the slow and fast corners and the derate |
| `make cal CORNER=ss_1v62_m40` | the start-up calibration at one corner, with the settled code |
| `make layout` | draws the throw and the bypass stack with their Magic Tcl scripts into `build/layout/` |
| `make extract` | extracts both cells, makes the project's extraction of the throw, prints the series path's strap resistance and runs the S-parameter bench on the drawn throw at the four corners |
| `make test` | the measures' tests, then `signoff run` on each configuration (the throw, the bypass stack, then the whole macro), then the pending list and each bench's run time |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, run outside CI |
| `make model` | the model bench at tt_1v80_27; the fitted parameters are left in `build/model/tt_1v80_27.json` (and as an ngspice model card in `build/model/tt_1v80_27.spice`) for the datasheet |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from the last `signoff run` of the whole macro in `build/signoff/trswitch/` (one is made where there is none) and from the sweeps' table |
| `make sweeps` | the compression bench from settled bias at every corner and crossing, into `doc/sweeps.rst`; a corner without stored settled starts is searched first with `tools/settle_bias.py`, which takes tens of minutes a level; four corners run at once, one ngspice thread each |

`make typical` and `make test` install what they need (a Python virtual environment with numpy,
scipy, scikit-rf and, for the datasheet's plots, matplotlib, the logic compiled by Icarus Verilog,
and the drawn cells with their extraction). ngspice, Icarus Verilog, Magic, Netgen, KLayout (with
its Python module at `$PYTHON_EXE`), OpenROAD, Yosys, OpenVAF, xschem, OpenROAD-flow-scripts (at
`$FLOW_HOME`) and `signoff` come with the machine.

## Schematic symbols

`xschem/` holds a symbol for each of the five leaf cells (trsw_throw, trsw_bypass, trsw_ls,
trsw_oneshot, trsw_replica) and for the whole macro (trsw_top). Each is written by
`tools/xschem_symbols.py` from the `.subckt` line of its cell, and its netlist includes the cell's
SPICE from `cells/`. The trsw_top symbol brings every leaf with it, so it is placed alone. Add the
`xschem/` folder to `XSCHEM_LIBRARY_PATH`; the logic inside trsw_top needs the compiled
calibration logic (`make rtl`) and the kit's standard-cell SPICE.

## Sign-off

`signoff` is the sign-off tool that this project needs; it is not part of the project. `signoff
run signoff/trswitch.toml` runs every bench at the corners of the locked rows, over mismatch
samples where a row asks for them, plus the planted faults. `signoff/trsw_throw.toml` and
`signoff/trsw_bypass.toml` check each drawn cell (DRC, LVS, extraction and one row on the cell
alone) with its own planted fault. Each run ends with its verdict, the whole macro's last, and
only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts of the specification that are
not built yet, stand in `signoff/pending` with their figures and reasons, which gives `SIGNOFF
OPEN`. The clean run of 2026-12-22 ended with `SIGNOFF PASS` for the throw and the bypass stack
and `SIGNOFF OPEN` for the whole macro, with every planted fault caught. Its two misses are both in
the pending list: the off-stack threshold, out of reach, and the power-up with RST_N released 1 us
after the later supply, earlier than the datasheet allows.

## Layout of the repository

| folder | holds |
| --- | --- |
| `cells/` | one SPICE subcircuit a block, and `trsw_top.spice`, which wires them and puts the well junctions beside each drawn cell |
| `layout/` | the Magic Tcl scripts that draw the throw and the bypass stack |
| `rtl/` | the calibration logic in SystemVerilog |
| `flow/` | the OpenROAD flow script for the calibration logic, its configuration and constraints, and its check and timing scripts |
| `model/` | the Verilog-A model |
| `xschem/` | symbols of the leaf cells and the whole macro, generated from the cells' SPICE |
| `benches/` | ngspice decks, their post scripts, the runners of the switching and model benches and of the held compression and stack benches with their stored settled starts, and the logic's command benches |
| `trsw_measures/` | the measures in Python: envelope and turn-on time, tones and harmonics, S-parameters, compression, the figures of the switching, compression, calibration and flow benches, and the model's fits |
| `tests/` | the measures' tests and inputs, the logic benches and the planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tools/` | the project's extraction of the drawn throw, its strap resistance, the layout pictures, the bench time report, the crossings configuration, the settled-bias search and the compression sweeps, the symbol writer and the datasheet writer |
| `doc/` | the design review table, the design notes, and pictures of the drawn cells and the routed logic |
