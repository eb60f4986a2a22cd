Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix. Figures
are from the schematic unless an entry says otherwise, and each names the bench that gave it.

Level shifter state without VDD18
---------------------------------

With VDD18 absent both pull-downs of a cross-coupled shifter are off and the latch powers up in
either state, which would turn on both throws and every bypass. The X node is made the slower node
at power-up (a small MIM capacitor) and carries a wide, always-off NMOS whose leakage pulls it down.
OUT then rests low with no static current. The ls bench shows OUT at 2 nV and OUTB at VDDH with
VDD18 at 0 V while VDDH ramps, at tt_1v80_27 and ss_1v62_m40.

Level shifter OUTB lags OUT
---------------------------

The power-up capacitor and the leakage device sit on the X side only, so OUTB rises about 240 ps
after OUT for the same input edge (tt_1v80_27). START was OUT of one shifter and STROBE was OUTB
of an identical one, so this skew landed directly in the calibration's decision, and a MIM pad on
START evened it only at typical (decision error -0.113 ns at ss_1v62_m40, replica bench). The
one-shot now has a PULSE_B output from a buffer matched to PULSE's, and STROBE is OUT of a shifter
fed by PULSE_B, so START and STROBE come through identical paths. A smaller pad on START (about
100 fF) remains for the delay of the freeze device, which turns off near the top of STROBE's
edge. The decision error is now +0.010, -0.018, +0.021 and +0.029 ns at tt_1v80_27, ss_1v62_m40,
ss_1v62_85 and ff_1v98_85 (replica bench).

One-shot width law
------------------

Charging the timing capacitor from the binary current DAC gives a width proportional to the
inverse of the code current, whose step near the settling time cannot stay under 8% over the
corner spread. The DAC current now sets the threshold across a res_high_po resistor while a fixed
current from the same mirror charges the capacitor. The width is then linear in the code and
follows the poly resistors as the replica does.

One-shot comparator, threshold and bias disturbances
----------------------------------------------------

The first one-shot comparator ended the pulse about 50 ns late because its output swung a heavy
gate. Smaller gates and a 4 uA tail fixed it. Charged DAC drains then dumped onto the threshold
node at each trigger and switching the mirror sources pulled the bias line down. The drains are now
emptied during the trigger, the DAC is switched at the drain side and the bias line is decoupled
by a MIM capacitor. A glitch of the comparator output at the start of the pulse was removed by
holding its internal node high until the trigger ends.

Replica comparator load imbalance
---------------------------------

The replica's first decision error was +3.6 ns and then +5.3 ns (replica bench, tt_1v80_27). A load
difference between the StrongARM outputs, magnified by an input common mode near VDDH, caused it.
A dummy inverter on the other output balances the loads.

Reset of the calibration logic in co-simulation
-----------------------------------------------

An RST_N that is already low at time zero gives the logic simulator no falling edge, so the
outputs stay unknown until the first rising clock edge. Benches hold RST_N low from the start and
release it after the supplies are up. The unknown window lies inside the reset, while the logic
waits for PULSE low before its first FIRE.

Bench time step
---------------

The one-shot widths were quantised to 1 ns because the bench's time step was too coarse. The
oneshot bench uses a 0.2 ns maximum step and the calibration bench 0.5 ns, which resolves a width
to about 0.1 ns.

Switching bench run time
------------------------

The first switching bench took 15 minutes to reach 4 us and then stopped on a time step that was
too small. A transient step of 20 ps also set the largest step, so the whole calibration ran at
20 ps. The step became 1 ns, and the rf windows got their short steps from the truncation error
alone. The settled amplitude then came from a second copy of the core in the same deck, whose
bypass was held on for 1.4 us after each of its own edges, because the co-simulated logic cannot
be run again for an AC analysis after the transient. That bench still took 15m55s at tt_1v80_27
on a clean machine, and ran into its 15-minute time-out on a loaded one.

Three causes were found. The logic's bridges are XSPICE devices, and ngspice then cuts trtol from
7 to 1 for the whole circuit, which roughly tripled the time points of the rf windows. The second
core doubled the rf devices. The 5 us between the two edges, which the receive turn-on needs for a
settled start, cost about 5,000 time points of the whole circuit. The bench is now a command
(benches/switching_run.py) that runs five short decks at the corner it is given:

* the whole switch with the logic (benches/switching.sp), with the option xtrtol=7, which keeps
  the analog truncation error at the level of every other bench. It calibrates, turns the
  transmit throw on with rf from 30 ns before the edge to 260 ns after it and again from 390 ns
  to 410 ns, and 600 ns later switches back to receive, which is judged by its gates.
* the core alone (benches/switching_reference.sp), for the settled amplitude of each state from
  its operating point and for the copy whose bypass is held on through each edge.
* the core with the one-shot at the settled code (benches/switching_edges.sp), three times: the
  receive turn-on from a settled transmit state, and a second control edge at 80% of the pulse
  into each throw.

All decks use the same step control, because a 20 ps largest step reads the settled amplitude
0.33% higher than the truncation error alone does (tt_1v80_27), and the turn-on time depends on
the ratio of two runs. Against trtol at 1 and a 20 ps settled run, the option moved the turn-on
time by 0.2 ns of 48.7 ns and the calibrated width by 0.08 ns (tt_1v80_27, both from the bench
with the rf windows 5 us apart). With the drawn throw the whole bench took 6m52s at ss_1v62_85
on a machine with five other simulations running.

Well diodes of the kit
----------------------

The kit's pw2dn and ps2dn subcircuits give their series resistance as 9e-10 ohm um2, about 1e12
too low. A well fed through a resistor then has no operating point, and the supply-loss transient
stopped at about 60 ns on a time step that was too small. ngspice-45 also stalls on the diodes'
sidewall charge once a well junction nears forward bias at high power. Each junction is now two
plain diodes on the kit's corner parameters, one for the area and one for the edge, with the
900 ohm um2 of the kit's standalone diode files. Their capacitance equals the kit subcircuit's
(0.578 pF on one throw's series well).

Series device width against the model bins
------------------------------------------

The kit's nfet_g5v0d10v5 bins end at a total width of 1.01 mm. A 1.25 mm device runs under the
simulator's compatibility mode but lies outside every bin, and a plain ngspice run refuses it.
Each series device is now two 625 um halves in parallel. The loss at ss_1v62_85 moved from
1.433 dB to 1.408 dB (sparam bench, schematic).

Bypassed time constant and the bypass series resistor
-----------------------------------------------------

With 5k per-gate resistors the bypassed time constant was 36.7 to 39.3 ns over the corners,
too close to the 40 ns budget. The per-gate resistors are now 2.5k, which gives 29.6 to 35.6 ns
(bypass bench) and moves the loss by 0.008 dB. With the bypass series resistor on the gate-node
side the follower margin at ss_1v62_m40 fell to 0.45, so the resistor sits on the drive side.

Off-stack gates drift at high power
-----------------------------------

A 25 ns window understated the stress on an off stack. Under a steady 20 dBm the common gate nodes
of the off stacks drift up by 0.1 to 0.25 V over about 1.5 us, with about 1.5 uA in the common gate
resistor. The stack bench now runs for 2 us and takes the threshold at the settled p-well voltage.
The mechanism was not isolated, and the margin did not move monotonically between partial and
full compensation, so this row is treated as sensitive.

Bypass junctions at 20 dBm
--------------------------

With every bypass body tied to its own source, the transmit throw's series bypass reached 0.54 V of
forward bias on a body-source junction at ff_1v98_85 and a gate-to-terminal peak of 5.1 V against
the 5.0 V rating (compression bench). Two causes were found. In the stack at VDDH (the on throw)
every p-well sat at the DC level of its drain and source, so no reverse bias absorbed the swing. In
the stack at 0 V (the off throw) node B swings about 1.2 V either side of 0 while the last p-well,
held by the shared deep n-well, does not follow it. Three attempts were recorded:

#. A 200 fF MIM capacitor from the deep n-well to B: 0.359 V and 4.276 V, but the insertion loss at
   ss_1v62_85 rose to 1.537 dB, because the capacitor loads the on throw's gate node.
#. A well follower (W 20, L 3.5) in place of the capacitor: 0.335 V and 4.738 V, loss 1.432 dB.
#. The bodies biased from EN through 200k, 200k across the two drive-side devices, a well follower
   of W 12 and L 5 (its gate on the deep n-well, drain and source on B), 70 um devices and a 650 ohm
   series resistor: 0.377 V and 4.887 V at ff_1v98_85, 0.369 V and 4.608 V at tt_1v80_27, loss
   1.408 dB at ss_1v62_85, bypassed time constant 24.1 to 28.5 ns.

The third is the design. While the bypass is on, the bodies at EN forward-bias their source
junctions by a few uA for the length of the pulse. The kit has no model of the vertical NPN that
this drives into the deep n-well, so that current is an open risk. A steady 20 dBm through the real
level shifters also loses 0.2 dB more at ff_1v98_85 than before (the off common gate nodes settle
0.07 to 0.12 V higher), with no change through a 1k drive and no measurable DC current out of the
bypass. The cause is not found.
Double clock edges through the logic's input bridge
---------------------------------------------------

The bridges into the co-simulated logic first had two thresholds (0.45 and 0.55 of VDD18). A
sample between them passes the clock through an unknown state, which the logic simulator counts
as two rising edges. The logic then skipped a state, and FIRE came out as a runt that shortened the
pulses at two codes by about 10 ns at ss_1v62_85. Both the top level and the calibration bench now
sense at one threshold, half of VDD18.

Comparing a moving replica
--------------------------

A preamplifier ahead of the StrongARM on the still-charging replica node adds a lag of 2 to 4 ns on
a 10 mV/ns ramp, which changes with the corner and is far above the 0.08 ns budget. The replica is
now frozen at STROBE by a PMOS in series with its driver (with a half-size dummy to take back the
channel charge), and the held value is compared. This replaces the plan's latch that kept the
replica charging until HOLD_N fell; the discharge that finding R11 was about cannot happen, and
HOLD_N still resets the node. A two-stage preamplifier with output offset storage, powered only
while REF_EN is high, divides the latch offset by about 100, and the StrongARM fires about 60 ns
after the strobe.

Swapped DAC bits and the calibration rows
-----------------------------------------

A swap of the 8-unit and 16-unit DAC groups does not fail the calibration rows. The search always
ends on two adjacent codes that it tried itself, so with correct decisions the width at the
settled code exceeds the settling time and the width one code below falls short, whatever the
weights. With the swap the search settled at code 22 with excess 0.50 ns and shortfall 3.54 ns
(calibration bench, tt_1v80_27). The fault shows as a non-monotonic width (width(15) 116.8 ns and
width(16) 56.1 ns, oneshot bench), so its fault entry names the one-shot's monotonic row.

One-shot idle current
---------------------

The static bench read 37.9 uA at tt_1v80_27, of which the one-shot drew 35.9 uA. The pfet that
presets the comparator's output node was gated by the run phase, which is also low while idle, so
the preset node fed the unpowered input pair backwards into the diode-connected load. The preset
now follows the trigger alone. The one-shot idles at 1.0 uA (its bias mirror) and the whole macro
at 3.0 uA with IBIAS counted (static bench, tt_1v80_27).

One-shot width at the top codes, range and retrigger
----------------------------------------------------

At ss_1v62_m40 the widths grew faster than linear above code 20 (a 14.6 ns step at code 24), and at
ss_1v62_85 they flattened above code 27 (oneshot bench, step 8.74% and 8.14% over codes 8 and up).
The top thresholds, 0.62 to 0.81 V over the corners, left no headroom for the comparator's pfet
tail and the nfet bit switches. Width(31) at ff_1v98_85 was also 120.8 ns, short of 1.5 times the
longest settling time over the corners (146 ns). Two attempts were recorded:

#. Half the threshold resistor, half the charge current and a larger MIM capacitor. Every row
   passed, but the MIM capacitor spreads 1.65 times between ss_1v62_m40 and ff_1v98_85 while the
   replica's settling time spreads 1.11 times, so the step at the settling code of ss_1v62_m40 was
   8.2 to 8.9% and the calibration's step margin fell to 0.026.
#. The same thresholds (0.42 to 0.50 V at the top code) and charge current, with the timing
   capacitor made of two pfet_01v8 gates held in inversion, whose spread (1.18 to 1.25) follows the
   replica's. Width(0) is 29.2 to 30.6 ns, width(31) 162.8 to 198.1 ns, the largest step over codes
   8 and up 6.6 to 7.4%, and the step at each corner's settling code 5.6 to 6.6% (oneshot and
   calibration benches, all four corners).

The second is the design. The retrigger figure had read a pulse up to 1.75 ns short of a lone
edge's at the slow corners, but the lone edge in that bench came only about 92 ns after the
previous pulse ended, and the width depends on the idle time before a pulse. With 300 ns of idle
the old one-shot already gave +1.1 to +1.4 ns. The bench now leaves that idle time, and a
retriggered pulse comes out 6.1 to 7.0 ns longer than a lone one, for a reason not yet isolated.
PULSE_B rises within 0.032 ns of PULSE's fall over the corners (-0.0317 ns at tt_1v80_27), and its
skew moves with the code by up to 0.05 ns at ss_1v62_m40. In one mismatch sample at ss_1v62_85, a
corner where no mismatch row applies, the shortfall was -0.24 ns, which points to a decision error
under mismatch there well above 0.08 ns.

Crossings of the ranges
-----------------------

The crossings that the corners leave out were run once outside CI with `make crossings`
(tools/crossings.toml, schematic): ss at -40 C with VDD18 1.62 V and VDDH 3.63 V, ff at 85 C with
VDD18 1.62 V and VDDH 2.97 V, ss transistors at -40 C with low resistors and capacitors, and ff
transistors at 85 C with high resistors and capacitors. The level shifter (2.12 to 2.69 ns), the
throw, the S-parameters (loss 1.13 dB at most, isolation 32.7 dB at least), the bypass (bypassed
time constant 23.6 to 28.0 ns, follower margin 4.2 at least) and the replica (decision error
-0.047 to +0.039 ns) met their rows at all four. The series gate time constant with the bypass off
falls to 996 ns with ss transistors and low resistors at -40 C, against the 1 us that is asked at
typical only. The one-shot's crossing runs picked up a version of the one-shot that was being
changed at the time, so they do not count and stand in the pending list.

Well junctions beside the drawn cells
-------------------------------------

The throw and the bypass stack carried their p-well and deep n-well junctions as plain diodes
inside the subcircuit. The LVS of signoff accepts no diode that is not the kit's, and Magic
extracts the wells as linear capacitors of 0.12 fF/um2 with no perimeter term, while the biased
junctions are about 0.20 fF/um2 (p-well to deep n-well) and 0.03 fF/um2 (deep n-well to
substrate) at VDDH. The deep n-well junction in series is what keeps the loss down, so Magic's
value would cost loss that the silicon does not have. The drawn cells now bring their well nets
out as ports, the junctions sit in the undrawn leaves trsw_pwell and trsw_dnwell beside each
cell (wrapped in trsw_throw_with_wells and trsw_bypass_with_wells), and the project's extraction
(tools/merge_extracted.py) merges each device's fingers and removes exactly Magic's linear well
capacitance, so that each well is counted once and as a junction. One throw extracts to 12
devices instead of 544. The bypass stack's extraction is refused by signoff, because its wells
make 53% of Magic's capacitance and the rule asks that a project extraction keep at least half;
the bypass is simulated on Magic's own netlist, which counts its wells twice, and the refusal
stands in the pending list.

Logic cells in the loop
-----------------------

The logic's outputs reached the one-shot, the replica and the output pins straight from ideal
bridges with 100 ps edges. The top level now puts the kit's sky130_fd_sc_hd__buf_2 between each
output bridge and its load, and sky130_fd_sc_hd__buf_1 ahead of each input bridge, all as
transistors from the kit's SPICE. The one-shot, the start and strobe level shifters, the replica
and the logic are grouped as trsw_calibrator, which the top level and the calibration bench both
instantiate.

Vertical NPN in the bypass and the throw
----------------------------------------

The bypass bodies forward-bias their source junctions for the length of each pulse, which drives
the kit's vertical NPN (sky130_fd_pr__npn_05v5, n+ to p-well to deep n-well). In runs of the
bypass and compression benches made for the review of the first circuit, with that device added
to the bypass and the throw (scaled by area, its capacitances left to the existing
diodes), the bypassed time constant at ss_1v62_85 moved from 28.488 to 28.491 ns, the bypass deep
n-well dipped 0.29 V further and recovered within 2.6 us, and at 20 dBm the gain moved by under
0.01 dB. The device is therefore left out of the schematic.

Loss of the drawn throw
-----------------------

The first drawn throw lost 1.741 dB at ss_1v62_85 against 1.408 dB on the schematic (sparam bench,
drawn throw on the project's extraction). Metal 2 ran the full length of every source and drain
stripe under stacked metal 3 to 5 plates of the other net, which put 287 to 307 fF between drain
and source of each series device and raised the off throw's capacitance at ANT. The straps were
not the cause (0.23 ohm). The attempts, each at ss_1v62_85 on the drawn throw:

#. Metal 2 only under each stripe's own plate: 1.690 dB (1.590 dB once the schematic had lost its
   estimated wire loads and the junction leaves had the drawn areas), isolation 27.2 dB.
#. The drain-source resistors and the swing-sharing capacitors beside each stack, tied to the
   plates by short metal 4 stubs, and the ports without tracks and risers: 1.480 dB. Loss is most
   sensitive to capacitance from a common gate node to ground (about 2 mdB/fF, because that
   current runs through the gate resistors), so the gate, p-well and deep n-well resistors were
   then moved beside the nodes they feed: 1.464 dB.
#. The smallest p-well and deep n-well margins that pass DRC (0.6 um and 1.1 um): 1.444 dB.

The kit's transistor generator leaves about 1.16 fF between each pair of adjacent stripes, which
no strap change removes. The series devices are now 1.4 mm (two 700 um halves) instead of
1.25 mm, because the drawn wiring moved the loss optimum: 1.422 dB at ss_1v62_85 with isolation
26.8 dB. A smaller shunt stack (270 um) saved only 0.007 dB for 1.4 dB of isolation and was not
kept. The series gate capacitance rose by 11.9%, so the replica and the one-shot were rescaled
in the same change.

Drawing the bypass stack
------------------------

Resistor and device drops on the same metal 4 shorted nets, so the resistors drop on metal 2. The
kit's guard-ring procedure drew a tap too narrow for the hvi width rule, so the cells draw their
own tap rings. Via 1 pads of 0.3 um broke the enclosure rule and are 0.4 um.

Replica of the built network
----------------------------

The replica was a copy of the first gate network, so its settling time at ss_1v62_85 (94.6 ns)
was 1.4 times what the bypassed network needed. It now copies the built network at eight times
its resistance: the control level shifter's output stage, shared by the series gates of one
throw and the shunt gates of the other, each through its series resistor and gate resistors. A
copy of the follower stacks would stop the replica short of 90% of VDDH, so long-channel pfets
stand in for them, because the follower's current falls with temperature and process like a
channel's while the poly resistors barely move. The series gates are scaled down to keep the
total near the real gates' rise, and the replica's settling time is 1.08 to 1.14 times the real
gates' rise to 90% of a held-on copy's level over the four corners (replica bench, schematic).
The one-shot's range follows: width(0) about 28 to 30 ns and width(31) 138 to 164 ns. At
ff_1v98_85 the held-value comparison of the rescaled replica seemed to decide 0.775 ns early
(replica bench). The next entry gives the cause, which lay in the bench.

Model time constants written as a voltage-dependent capacitance
---------------------------------------------------------------

The level shifter delays were first modelled as an RC whose capacitance changed with the edge's
direction (ddt of a node voltage times a time constant that depends on it). Its charge is then not
a function of the node voltage alone, and ngspice took 26 Newton iterations a point and some 48000
points for 40 ns, so that 300 ns of the model ran past five minutes. The capacitance is now fixed
and the resistance changes with the direction, which runs 2.5 us in about 4 s.

Model level shifters as RC outputs
----------------------------------

With each level shifter output modelled as an RC whose 50% point lay at the measured delay, the
drive's tail reached 0 V some 20 ns after the transistors' output does, and the model's turn-on was
65.9 ns against the transistors' 55.3 ns (19%, model bench at tt_1v80_27). A lagged copy of the
input now flips a sharp output when it crosses half way, as a latch does, and the error is 9.05%.

Decision search at coarse time steps
------------------------------------

The replica bench searched for the comparator's turning point with a 2 ns largest step outside two
fine grids around the pulse edges, and gave -0.775 ns at ff_1v98_85. A run of the replica alone
with 0.05 ns steps showed the held replica 12 mV below the reference at the width that the search
had called settled, and the latch input at -0.39 V, a clear unsettled decision. The stores between
the preamplifier stages float while the replica charges, and with 2 ns steps their charge moved
the latch input by half a volt. Breakpoints every 0.5 ns under a 2 ns largest step gave -0.783 ns,
so only the largest step itself helps. The search now runs with a 0.5 ns largest step, in a bench
of its own (decision) with the replica alone, because the switch core that the replica bench
carries for its tracking figure tripled the cost of each trial. The decision error is now
+0.033 ns at ff_1v98_85 and +0.003 ns at ss_1v62_85, and 3 sigma over ten mismatch samples is
0.053 ns at ss_1v62_85 (decision bench, schematic).

Two copies of the held-on gates
-------------------------------

The switching bench timed the held-on copy's rise on the common gate node, while the replica bench
timed the four series device gates behind their per-gate resistors. The device gates lag the
common node by their own RC, so the switching bench's rise was about 17% shorter and the
calibrated width looked 1.26 to 1.45 times the rise. Both benches now time the slowest device
gate to 90% of the common gate's level 300 ns after the edge. At ss_1v62_m40, where the ratio was
1.45, it is now 1.19 to 1.21 (switching bench, extracted throw and bypass).

Replica, one-shot and calibration at the crossings
--------------------------------------------------

The one-shot, replica, decision and calibration benches were run once at the four crossings of
`tools/crossings.toml` on 2026-12-21 (schematic, mismatch off). Nothing stopped working and no
design change followed. The one-shot stays monotonic at every crossing, with its smallest step
3.0 ns at ss_res_low_m40 and its width at code 0 between 24.9 and 32.4 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Replica settling (ns)
     - Replica over gate rise
     - Decision error (ns)
     - Excess (ns)
     - Shortfall (ns)
     - Cycles
   * - ss_1v62_m40_vddh_high
     - 53.5
     - 1.050
     - 0.021
     - 3.195
     - 1.359
     - 34
   * - ff_1v62_85_low
     - 82.1
     - 1.118
     - 0.035
     - 2.613
     - 0.108
     - 34
   * - ss_res_low_m40
     - 67.2
     - 1.101
     - 0.059
     - 3.213
     - 0.279
     - 34
   * - ff_res_high_85
     - 68.0
     - 1.044
     - 0.005
     - 0.877
     - 4.212
     - 34

The smallest margin is the shortfall of 0.108 ns at ff_1v62_85_low, where the width step is about
3.8 ns, so the settled code is still the right one.

ff_1v98_85 the held-value comparison of the rescaled replica decides 0.775 ns early (replica
bench), far outside the 0.08 ns budget; the cause is not yet found and the row stands in the
pending list.

Bias under a held tone
----------------------

The off common gate nodes, the p-wells and the deep n-wells are fed through resistors of 100 kΩ
to 560 kΩ, so under a steady tone they move for microseconds while the junctions and gates
rectify the swing. The compression bench read its figures from a staircase of 20 ns levels and
the stack bench after a 2 µs hold, both before this bias had settled: at ff_1v98_85 a 20 dBm tone
held for 2.6 µs lost 0.37 dB more gain than at 0.2 µs, and the off stack's threshold margin moved
with the off gate nodes. Both benches now hold each level for 550 ns from node voltages stored
beside the bench in `benches/settled/`, which `tools/settle_bias.py` finds by holding the level,
restarting from the end of each run or from a limit extrapolated over its last microsecond, until
no slow node moves by more than 1 mV in 500 ns. The stored voltages are taken at a peak of the
tone, and the bench's tone starts at its peak. Each held run prints the drift of every slow node
over its last 500 ns, and rows hold each kind to 3 mV, so a stale start fails. From its stored
start, corrected as described under restarting below, the stack bench at ff_1v98_85 drifted by at
most 0.08 mV on a gate node, 0.09 mV on a p-well and 0.03 mV on a deep n-well. With the off series
common gate node of the stored start moved 0.2 V (the planted stale start), the p-wells drifted
by 25.2 mV and the deep n-wells by 34.9 mV, before the start was corrected. With the corrected
restart the same stale start misses its stored state by 185 mV (row stack_restart) and drifts by
28.0 mV on a p-well and 35.7 mV on a deep n-well (stack bench on a patched copy, 2026-12-21).

Two ngspice traps were met in the search. A `meas avg` window that ends on or near the last time
point, and any `find` between time points, misread a node that swings by volts by up to tens of
millivolts, so the search takes the means over whole periods from the waveform in Python and
reads the stored state on a time point placed at the end of the hold. With the trapezoidal rule
at 25 ps steps and above, the off common gate node of the transmit shunt wandered by about 10 mV
over a few hundred nanoseconds, and one run at 25 ps changed course by 25 mV after a step in the
p-well of its bypass stack's follower, while at 15 ps the same start moved smoothly (stack bench,
ff_1v98_85, 20 dBm). Gear integration was smooth at 25 ps but read the small-signal gain 0.05 dB
low and ran slower than the trapezoidal rule at 15 ps. Both benches therefore run at 15 ps. In
the whole core (compression bench) the slow nodes still take steps of about 1 mV at irregular
times at 15 ps, which the 3 mV drift rows leave room for.

Off transmit shunt stack at 20 dBm
----------------------------------

Judged at each instant, with the threshold taken at the body bias of that instant, the off
transmit shunt stack conducts at the peaks of a settled 20 dBm swing at ff_1v98_85 (stack bench,
drawn throw). Every device is 0.22 to 0.27 V over its threshold (-0.268 V of margin on the
second), and the off receive series stack sits at -0.023 V. The earlier figure of -0.031 V took
the threshold at the average p-well voltage and was read 2 µs from the operating point.

Each node of the held run was split into its mean and its 2 GHz phasor over the last 50 ns. The
gate phasor is given as a fraction of the device's own drain-source phasor, and the peak is the
gate's highest value over the lower of drain and source.

.. list-table::
   :header-rows: 1

   * - Shunt device
     - Vds amplitude (V)
     - Gate fraction
     - Mean gate over lower terminal (V)
     - Peak gate over lower terminal (V)
     - P-well over lower terminal at the peak (V)
   * - 1 (RF)
     - 0.863
     - 0.25
     - 0.298
     - 0.738
     - 0.492
   * - 2
     - 0.799
     - 0.35
     - 0.452
     - 0.750
     - 0.476
   * - 3
     - 0.661
     - 0.45
     - 0.450
     - 0.756
     - 0.453
   * - 4 (ground)
     - 0.826
     - 0.62
     - 0.174
     - 0.734
     - 0.402

Most of the peak is a DC offset. Every off shunt gate sits 0.175 V above its drive and the inner
nodes sit 0.12 to 0.28 V below ground, while the fundamental adds only 0.21 to 0.51 V. The p-well's
forward bias at the worst instant then lowers the threshold from 0.654 V to 0.483 V.

The gate offset is the drop across RGCH of 0.33 µA that leaves the four gates. The drive's 1 kΩ
carries it, and a probe in series with the bypass stack reads 2 nA, so it is not a DC path of the
circuit. It comes from the device model. A lone shunt device at ff_1v98_85 with its gate grounded
through 580 kΩ, its body through 100 kΩ and 0.8 V of 2 GHz on its drain settles with its gate 49 mV
up at 15 ps steps, 45 mV with Gear integration and 82 mV at 5 ps. The kit's bin (nhv_model.21) used
as a plain model, without the kit's threshold shift, gives 138 mV with its own 40/60 charge
partition and 54 mV with 50/50. A quasi-static model cannot pass DC through a gate, so this is most
likely charge that the simulator does not conserve as drain and source change places at every zero
crossing of Vds. It grows at finer steps. Held at 7.5 ps from the same start, the shunt and series
common gate nodes rose from 0.177 to 0.192 V and from 0.087 to 0.118 V in 550 ns, still moving, and
the margin read -0.285 V. The off series gates sit 0.081 V up, about 0.5 µA through RGCS.

The inner nodes are pumped down by the channels, which conduct at the peaks. With the
drain-source resistors lowered to 9.6 kΩ the inner nodes moved by less than 10 mV and the margin
read -0.272 V, so their level is set by the conduction and not by RDS.

The swing divides as 0.86, 0.80, 0.66 and 0.83 V against 0.78 V for an even share, and the gates
ride at 0.25 to 0.62 of their own drain-source swing instead of half way, because every p-well
couples to the shared deep n-well (0.91 V of swing) and each gate couples to its p-well. The uneven
share adds at most 0.02 V to a peak, so a rebalance of the MIM capacitors cannot close the row. The
extraction's coupling is not the cause either. The schematic throw, held for 550 ns from the same
start (its own nodes only), reads -0.257 V with its gates at 0.35 to 0.58 of their swing and its
common gate node still rising at 0.27 V.

The series threshold reference (W 1250, 100 fingers) has the 12.5 µm fingers of a drawn half of
a series device (W 700, 56 fingers). Both take nhv_model.21, and their thresholds at 0.1 µA per
square agree within 0.01 mV from -0.5 to +0.25 V of body bias (0.5 mV at +0.5 V, where the junction
current is subtracted), so the reference was kept.

Diagnostic runs held the stack bench for 550 ns from the stored start, with ideal elements added
to the extracted throw. They had not settled, so they show direction and size only.

.. list-table::
   :header-rows: 1

   * - Change
     - Margin (V)
   * - none
     - -0.268
   * - both off common gate nodes tied to their drives through 1 kΩ
     - -0.130 (series stack +0.05 to +0.12)
   * - 900 kΩ in series with every throw p-well resistor
     - -0.225
   * - 9.9 MΩ in series with every throw p-well resistor
     - -0.210
   * - 12.3 kΩ across every drain-source resistor
     - -0.272

Three changes were each held for 550 ns from a settled start of their own, found by the search of
tools/settle_bias.py (benches/held_run.py --settle, seeded from the stored start) on the extracted
throw with ideal elements added. None was drawn.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Margin (V)
     - Worst shunt (V)
     - Worst series (V)
     - Drift gate, p-well, deep n-well (mV)
   * - 1: 900 kΩ in series with every throw p-well resistor (1 MΩ)
     - -0.262
     - -0.262
     - -0.080
     - 3.43, 4.17, 1.71
   * - 2: attempt 1, with RGCH at 140 kΩ and 6.9 pF from GHC to ground (1.3 µs kept)
     - -0.181
     - -0.114
     - -0.181
     - 1.20, 4.07, 1.81
   * - 3: RGCH at 140 kΩ and 6.9 pF from GHC to ground alone
     - -0.159
     - -0.159
     - -0.041
     - 5.13, 2.44, 1.19

With 1 MΩ wells the p-wells settle about 0.06 V lower, which raises the thresholds, but both common
gate offsets grow (0.203 V on the shunt, 0.164 V on the series), so the shunt gains only 0.006 V
and the series stack loses up to 0.057 V. The wells also still moved 4.1 to 4.2 mV over the held
run, although the search had stopped below 1 mV. A quarter of the shunt common resistor brings the
shunt offset down to 0.034 V and every shunt device gains 0.11 to 0.17 V, while in attempt 2 the
series gates rise to 0.256 V. The search for attempt 3 had not met its 1 mV criterion after five
runs (the fifth, of 4 µs, moved 4.7 mV on the series common gate), so its row is held from the end
of that run and its gate drift fails. Its shunt offset is 0.039 V, and the shunt stack is still
0.09 to 0.16 V over, from the inner nodes and the p-wells. No attempt meets the row, so nothing was
drawn, and the rows that such a change moves were not run: insertion loss, isolation, the switching
bench's loss after each edge, the replica that copies the gate network, the throw bench's time
constants, and the throw's DRC and LVS. From a settled start of its own at tt_1v80_27 and 15 dBm
(the search of the compression bench, held 550 ns), attempt 3 gives a second harmonic of -45.22 dBc
against -43.64 dBc, and the tone at ANT is 0.06 dB stronger.

Restarting a held bench from a stored state
-------------------------------------------

The settled starts were found by continuous runs that moved at most 1 mV over their last 500 ns,
yet the compression bench's 550 ns runs from them moved by up to 20.1 mV (common gate of the
transmit shunt at tt_1v80_27). Two causes were found at tt_1v80_27 and 20 dBm.

The kit's FETs have their junctions on internal body nodes (rbodymod 1, 50 ohm to the well),
which `.ic` cannot set and which the operating point puts at the well's voltage. Under the tone
they sit up to 16 mV from the well at its peak, so in the first period their charge moved the
wells by up to 7.5 mV. The runner therefore corrects the start. It runs four periods, moves the
start of every node by the amount that node misses its stored value, and repeats until the slow
nodes land within 0.1 mV or a trial gains less than a tenth. The miss is printed
for each level, and the largest (`restart_miss_mv`) is held to 1 mV by the rows compression_restart
and stack_restart, because a stored state that a run cannot land on is not a state of the bench.
The miss first stopped the bench instead, and in the clean CI run of 2026-12-21 the planted stale
stack start then gave no drift figure at all, so the fault was reported as not caught. The stale
start is now caught by stack_restart. Restarted this way 50 ns into a run, a second run followed the first
within 0.25 mV, against 9 mV with the stored voltages taken as they are. The common gate of the
transmit series stack, which its bypass follower sets within a period, keeps a miss of 0.3 to
0.8 mV. The search corrects each of its starts the same way.

The second cause was the ramp of the junction reference. It was a PWL source, and its corner at
500 ns is a breakpoint, after which ngspice shortens the step and builds it up again. This
shifts the 15 ps grid against the 500 ps period, and the slow nodes settle to values that depend
on that phase by tens of millivolts. The search settled its states after the corner, while a
held run spent its first 500 ns before it, so it moved toward the other settled state and turned
back at the corner, inside the drift window. In a continuous 1100 ns run from a corrected start
the common gate of the transmit shunt rose by 23.5 mV up to 500 ns and fell after it, while the
same start with the corner moved to 2 ns moved by at most 0.2 mV over 90 ns. The stack bench has
no such source, which is why its restart stayed within 2.5 mV before the correction.

The ramp was first made a B-source of the same shape, which sets no breakpoint. That was not
enough. Its junction turning on still made ngspice cut the step, and at ff_1v98_85 and 15 dBm the
p-wells of a held run drifted by up to 15 mV over its first 250 ns and jumped back within the next
50 ns. The reference is now a DC sweep in a deck of its own (benches/junction_reference.sp), so no
held run or search has a source with a breakpoint and every run keeps the grid of its own start.
The sweep also gives the junction's DC current, where the ramp's figure had held the junction's
displacement current (0.040 µA against 3.2 pA at 0.18 V, tt_1v80_27).

Every stored start of the compression bench was found again for the new deck, each from the old
start in one or two search runs. Held from them, the runs drift by at most 0.26 mV on a gate node,
0.76 mV on a p-well and 1.14 mV on a deep n-well at tt_1v80_27, and 1.20, 0.20 and 0.23 mV at
ff_1v98_85, against 20.1, 11.6 and 11.2 mV at first (`make sweeps`, compression bench). The
second harmonic at 15 dBm is -43.5 dBc at tt_1v80_27 and -43.8 dBc at ff_1v98_85, and P1dB lies
above 24 dBm at both.

Second harmonic from settled bias
---------------------------------

At 15 dBm from the first settled starts the transistors gave -44.0 dBc at ff_1v98_85 and -43.6 dBc
at tt_1v80_27 (compression bench), against -46.1 dBc from the old 20 ns staircase and -37.2 dBc from
the model at ff_1v98_85, whose off-stack capacitance is fitted with the wells held at 0 V. At the
tone's peaks the off transmit shunt's p-wells forward-bias by 0.31 to 0.43 V and the off receive
series p-wells by 0.28 to 0.35 V, rising to 0.50 V and 0.42 V at 20 dBm.

The sources were isolated at tt_1v80_27 in copies of the netlist, each throw on its own copy of the
extracted cell, held for 100 ns from benches/settled/compression_tt_1v80_27_15dbm.ic and read at
ANT over the last 50 ns. A junction made linear is a fixed capacitor of its value at 3.3 V of
reverse bias. The reference run reads -43.66 dBc, against -43.64 dBc from the bench's 550 ns.

.. list-table::
   :header-rows: 1

   * - Change
     - HD2 (dBc)
     - HD3 (dBc)
   * - none
     - -43.66
     - -54.80
   * - p-well junctions (trsw_pwell) of both throws linear
     - -42.89
     - -54.77
   * - deep n-well junctions (trsw_dnwell) of both throws linear
     - -47.91
     - -54.88
   * - transmit series deep n-well junction linear
     - -47.76
     - -55.11
   * - transmit shunt deep n-well junction linear
     - -43.76
     - -54.87
   * - receive deep n-well junctions linear
     - -44.04
     - -54.89
   * - on devices' drain and source junctions replaced by fixed capacitors
     - -43.89
     - -55.02
   * - bypass stacks removed
     - -43.71
     - -55.69
   * - off transmit shunt common gate tied to its drive through 1 kΩ
     - -45.03
     - -61.04
   * - off receive series common gate tied to its drive through 1 kΩ
     - -43.79
     - -55.02
   * - both deep n-wells linear and both off common gates tied
     - -54.21
     - -63.74
   * - the same, with the p-wells and the on junctions also linear
     - -52.65
     - -64.68
   * - none, 550 ns from the operating point
     - -53.87
     - -54.62

Two sources of similar size add at the settled bias. The first is the transmit series deep n-well's
junction to the substrate, whose depletion capacitance is swung by 1.2 V through the on p-wells.
The second is the off transmit shunt stack, whose gates settle 0.42 V above their drive at this
level (0.28 V below it in the run from the operating point, where the harmonic is -53.9 dBc) and
load the swing at its peaks: with them tied, the tone at ANT rises by 0.06 dB and HD3 falls by 6
dB. The p-well junctions, the on devices' junctions and the bypass stacks add little. The off
devices' own drain and source junctions could not be replaced from the settled start, because the
run stops on a time step too small within 2 ps. From the operating point, with both deep n-wells
linear, replacing them moved the harmonic from -52.4 to -47.0 dBc, so at that bias they cancel part
of another source.

The one change tried on the wells was the first threshold attempt above, 1 MΩ in each throw
p-well's bias path, so that the off p-wells rectify themselves below ground. It was not kept. The
p-wells settled only 0.06 V lower, the off series stack's margin fell from -0.023 V to -0.080 V as
both common gate offsets grew, and two drift rows of its held run failed. Its harmonic was not run.
Both sources found above lie outside the p-wells, so the change that the harmonic asks for is a
quieter transmit series deep n-well (a larger bias resistor, or a lighter substrate junction) and a
smaller offset on the off shunt gates, as in the third threshold attempt (-45.22 dBc).

Model's bypassed time constant
------------------------------

The model's row model_bypassed_tau was judged at tt_1v80_27 only, because at ss_1v62_85 its fit
read 41.3 ns against 40 ns. The fit timed the bypassed fall from the level shifter output's edge
and drove the network with an ideal step, so the output stage's resistance into the gate network
was lumped into the bypass stack's constant. The model now gives each gate network its own drive
resistance (series_tau_drive, shunt_tau_drive), and the bypassed constant is fitted with the
recorded level shifter output as the network's input. The row is judged at every corner again. In
the clean run of 2026-12-21 it reads 9.1 to 12.8 ns, the model's turn-on is 5.97% from the
transistors' at tt_1v80_27, and the planted bypass resistor ten times too large reads 74.7 to 98.4 ns over the corners in that run's fault run (model
bench, model with parameters from the extracted throw and bypass). The bypass bench's own 29 to
34 ns includes its 1 kΩ drive and the per-gate resistors, which the model carries separately.

Calibration before the one-shot's bias has settled
--------------------------------------------------

With VDDH up first and RST_N released about 1 us after VDD18, the calibration settled on code 8
at tt_1v80_27, two codes short, with CAL_ERR low. The calibration bench starts from the operating
point, where the one-shot's bias line (pbias) has already settled, so it could not show this. The
line rises with VDD18 through its 20 x 20 um MIM capacitor and about 4 pF of mirror gates and is
pulled down by the 1 uA of XMNB2 alone, which takes about 2 us at ss_1v62_m40. The first trials
run on a small current, so their widths read long (572 ns at code 16 and 71.3 ns at code 8 at
tt_1v80_27, against 62.0 ns for code 8 on a later CTRL edge), the search clears bit 3, and the code
in use is short. The trial widths alone still pass both margins in such a run, because the settled
code's own trial was also long.

The powerup bench now runs the whole macro from 0 V (extracted throw and bypass, every other
block its schematic, the logic in co-simulation). The supplies ramp in 50 ns, either VDDH or VDD18
first and the other 0.5 us later, IBIAS rises with VDD18, and CLK, RST_N and CTRL come through
sky130_fd_sc_hd__buf_2 cells. Each run ends with one CTRL edge 6 us after the release. The width
at the settled code is the macro's own PULSE on that edge, and the width one code below comes from
a copy of the one-shot beside the macro, on the same edge, whose code is worked out from
CAL_CODE. Both widths are set against the replica's settling time in the calibration's own
trials. A second copy at the settled code holds the copy to the macro (powerup_copy), and the bias
line's movement before the edge shows that the one-shot has settled (powerup_bias_settled).

A release 1 us after the later supply gives code 8 in every corner but ss_1v62_85 (code 14, right),
with excesses of -6.11, -3.16 and -6.58 ns at tt_1v80_27, ss_1v62_m40 and ff_1v98_85. These runs
stay as the listed miss powerup_short_excess. The delay was first searched with VDDH first at 1,
2, 3 and 4 us at every corner, on the bench's first deck (xtrtol 7, edge 1.1 us after CAL_DONE).
Every corner but ss_1v62_m40 had the right code from 2 us. At ss_1v62_m40 the present deck gives
code 8 at 2 us and code 9, the right one, at 2.25 and 2.5 us, where the code 8 trial reads 67.64
and 66.92 ns against a settling time of 68.62 ns. No circuit was changed. RST_N must therefore rise
at least 2.25 us after the later of the supplies and IBIAS, which the rows powerup_excess and
powerup_shortfall judge at every corner in both supply orders. At that delay the least excess is
0.87 ns (ff_1v98_85) and the least shortfall 1.76 ns (ss_1v62_85) (`signoff sim` of the powerup
bench at each corner, 2026-12-22). Each corner took 16 to 17 minutes with the four corners run at
once, sixteen ngspice runs on eight cores. One corner alone was not timed; single runs of the
present deck took 6.3 to 6.9 minutes beside one other run.

Two effects showed while the bench was built. Each pulse lifts the bias line by about 3 mV, which
decays over a few hundred nanoseconds, so a pulse 0.5 us after another was 0.6 to 1.1 ns longer
than a lone one (ff_1v98_85, runs at xtrtol 7). The calibration's trials come 0.6 to 0.7 us
apart, so the width on a lone CTRL edge is below the settled code's trial width (67.10 ns against
67.71 ns at ff_1v98_85), and the excess in use is smaller than the calibration bench's (0.87 ns
against 1.46 ns). The bench
therefore judges one edge, 1.6 us or more after CAL_DONE. The width also moved with the time step
while xtrtol was 7, as in the other whole-macro benches: 66.56 ns at a 0.1 ns maximum step and
67.00 ns at 0.5 ns (ff_1v98_85, VDDH first, 2 us). With trtol at 1, where the logic's bridges put
it, the same run reads 67.10, 67.09 and 67.10 ns at 0.1, 0.25 and 0.5 ns, so the bench keeps trtol
at 1 and a 0.5 ns step. The switching and static benches still run at xtrtol 7 and were not run
again for this.

Bench times on a loaded host
----------------------------

In the clean run of 2026-12-21, `signoff run` ran about eight simulations at once on the 8-core
host, beside one compression sweep. The switching bench then took 610 to 640 s at each corner,
over half of its 16 minutes, and the compression bench 405 to 425 s, over half of the 10 minutes
it had then (now 16). The calibration, static, one-shot and flow benches came within 10% of half
their limits. No bench timed out. On the idle host afterwards the switching bench took 9.5 min at
tt_1v80_27 (5.1 min of it in the whole-switch run, 1.5 min in the receive run and 1.3 min in each
retrigger run), so it missed its 8-minute goal. Its time-out is now 20 minutes, to keep it under half on an idle
host and to leave margin on a loaded one.

Only the three edge runs wait for the whole-switch run, because they need its calibrated code and
width. The bench now runs the reference core beside the whole switch and the three edge runs side by
side, each ngspice run on one thread, so its time is the whole-switch run plus the longest edge run.
At tt_1v80_27 it took 7.4 min (5.4 min whole switch, 1.5 min receive run) on a host that was running
seven other simulations at the same time (`signoff sim` of the switching bench, 2026-12-21).

In the second clean run of 2026-12-21 (`.ci/run` on a clean clone, 47.8 min, about eight
simulations at once) the switching bench took 520 to 535 s at each corner, and the compression
bench, which now corrects each restart, 541 to 546 s, over half of its 16 minutes on that loaded
host. Run one corner at a time beside up to six other simulations, the compression bench took 5.7
to 6.8 min (`make sweeps`). The calibration bench took up to 307 s of its 10 minutes, as before.
On the idle host after that run the switching bench took 4.0 min at ss_1v62_85 (`signoff sim` of
the switching bench, 2026-12-21), under its 8-minute goal. The other corners were not timed idle.

The clean run of 2026-12-22 (`.ci/run` on a clean clone, 39.8 min) added the powerup bench, four
ngspice runs side by side at each corner. It took 997 to 1031 s at each corner, under half of its
40 minutes, while the other benches ran beside it. In the same run the switching bench took 203 to
248 s, the compression bench 243 to 249 s and the slowest decision sample 307 s.
