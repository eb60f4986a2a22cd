Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan.
Each finding below is a case that failed on the plan as first written, worked by hand from the
kit's model parameters. The plan was changed as the fix column says and no limit was changed.
A second reading of the plan added the cases S1 to S3. The first circuit, every block as
transistors with the logic in the loop at all four corners on the schematic, was then read the
same way, which gave the cases V1 to V14. The last column names the bench or run that now covers
each case, and says so plainly where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The NMOS bypass is a source follower on a rising gate. At ss_1v62_m40 the common gate node
       only approaches about 2.0 V through a weak stack, so the replica reports 90% while the real
       gates are near 1.4 V and the gate resistor finishes the edge (turn-on near 290 ns).
     - blocks switch_time
     - Bypass devices sized for the follower current at ss_1v62_m40. The plan tied each bypass
       body to its own source; the built stack biases the bodies from EN through large
       resistors, which lifts them while the bypass is on and holds them at 0 V while it is off
       (see finding R4).
     - bypass bench (rows bypass_follower and bypass_reach), switching bench
       (gate_at_pulse_end_v), switch_time row
   * - R2
     - With a supply missing the search runs against a dead comparator and wraps, and with only
       VDDH present every level shifter floats high, so both throws and every bypass turn on.
     - blocks switch_time in use
     - Result saturates at 31, CAL_ERR when every trial or none settled, level shifters rest in a
       defined state without VDD18 (RX selected, bypass off), RST_N released only with both
       supplies up.
     - logic bench (DECIDE stuck at 0 and at 1), supplyloss bench (rx_selected)
   * - R3
     - A CTRL edge during a trial retriggers the shared one-shot and clears a bit wrongly, and a
       reset during a long pulse lets the next FIRE land inside the old pulse.
     - blocks switch_time in use
     - CTRL synchronised into the logic, a trial with a CTRL edge repeated, PULSE seen low before
       every FIRE.
     - logic bench (CTRL edge and RST_N pulse in each phase of a trial)
   * - R4
     - The bypass stack had no deep n-well pin, so its p-wells forward-biased with the well at VSS,
       or node B forward-biased a junction on every peak with the well tied hard to VDDH.
     - blocks insertion_loss and static_current
     - VDDH pin on trsw_bypass, deep n-well biased through a large resistor, bodies biased from
       EN, and a well follower that carries the wells on the off throw's swing.
     - compression bench at ff_1v98_85 (rows bypass_junctions, bypass_wells and
       bypass_gate_stress); LVS of the drawn bypass (trsw_bypass configuration)
   * - R5
     - The level shifter pull-down was sized at the listed corners, but at ss, -40 C, VDD18 1.62 V
       and VDDH 3.63 V it must be 44% stronger.
     - blocks whole_circuit at that crossing
     - Shifters sized at that crossing.
     - ls bench (row level_shift_delay); at ss_1v62_m40 with VDDH 3.63 V, run once outside CI,
       2.26 ns
   * - R6
     - The loss budget counted Ron only. The on stack's junctions couple about 1 pF into a deep
       n-well that is AC ground when tied to VDDH, and a 4 x 1.5 mm stack reaches 1.7 to 1.9 dB.
     - blocks insertion_loss
     - Deep n-well biased through a large resistor, each device in its own p-well behind a large
       resistor, series width at the loss optimum.
     - throw bench (Ron and port capacitance), sparam bench at every corner
   * - R7
     - An off 4-stack puts 45 to 65% of the swing on the device nearest the RF node, whose gate
       exceeds threshold at ff_1v98_85 from about 13 dBm.
     - blocks p1db
     - MIM compensation capacitors across the upper devices of each stack.
     - stack bench at ff_1v98_85 and 20 dBm (row off_stack_threshold), p1db rows
   * - R8
     - A decision error of 10% of the width step lets all fourteen CI calibrations pass only about
       one time in four.
     - blocks cal_excess and cal_shortfall at random
     - Decision error held to 2% of the step, START and STROBE from same-polarity edges through
       identical level shifters.
     - replica bench (row decision_error), calibration bench at every corner and over ten
       mismatch samples (row cal_step_margin)
   * - R9
     - With the RF source running through calibration the switching bench exceeds half an hour
       per corner.
     - blocks the CI time aim
     - RF only after CAL_DONE and about 0.5 us around each edge, final amplitude from a settled
       copy in the same deck.
     - switching bench with the drawn throw, its time printed by `make test` (finding V14)
   * - R10
     - A bypass series resistor ten times too large fails no gating row.
     - a planted fault would go uncaught
     - A row of the project's own holds the bypassed time constant to 40 ns.
     - bypass bench (row bypassed_tau) and the planted fault bypass_resistor_ten_times; model
       bench (row model_bypassed_tau at every corner) and the fault bypass_resistor_ten_times_model
   * - R11
     - START followed PULSE, so the replica discharged at the very edge that strobes the
       comparator and the code landed one high.
     - blocks cal_shortfall
     - The plan's fix was a latch that keeps the replica charging until HOLD_N falls. The built
       replica instead freezes its node at STROBE and compares the held value, which removes
       the discharge altogether; HOLD_N still resets the node.
     - calibration bench (row cal_step_margin)
   * - R12
     - The handshake read the previous trial's decision, or missed pulses shorter than a clock
       period.
     - blocks whole_circuit and the calibration rows
     - VALID from the replica's output latch, DECIDE read one cycle after the synchronised VALID.
     - logic bench (pulse widths 40 to 600 ns, DECIDE delayed 0 to 20 ns)
   * - R13
     - A bench that took the waveform's peak as the replica's final value would read the
       settling time 30 to 40 ns low.
     - blocks cal_shortfall as measured
     - The final value is START's high level.
     - measures test on an RC step cut at 2.4 tau
   * - R14
     - The turn-on budget left out the throw that turns off, which keeps ANT loaded until its
       gates are near 1 V.
     - costs margin against the stretch row
     - A budget line for the off-going gates, switching edges at least 5 us apart.
     - switching bench (offgoing_gate_at_90_v): the transmit edge comes 4.8 us after power-up and
       the receive edge starts from the settled operating point of the transmit state
   * - S1
     - The comparator holds its last decision while PULSE is low, so after HOLD_N rises the old
       decision can set VALID again before a long new pulse ends, and the logic reads the
       previous trial's answer.
     - blocks the calibration rows at slow crossings
     - The StrongARM is armed by FIRE and fires about 60 ns after the strobe, so a decision can
       only follow the current trial's strobe.
     - calibration bench; no bench yet runs a trial longer than 300 ns, because the widest
       pulse is under 200 ns
   * - S2
     - A CTRL edge during a bypass pulse had no defined response, so a second edge late in a pulse
       got only the rest of it.
     - blocks switch_time in use
     - Every CTRL edge restarts the full width, also while PULSE is high.
     - oneshot bench (row oneshot_retrigger); switching bench (row switch_time_retrigger, a second
       edge at 80% of the calibrated pulse into each throw, finding V11)
   * - S3
     - Calibration started before IBIAS had settled gives a wrong code with no error.
     - wrong code in use
     - RST_N rises at least 2.25 us after the later of the supplies and IBIAS; the datasheet and
       the port table say so.
     - powerup bench, every corner, both supply orders: rows powerup_excess and powerup_shortfall
       at 2.25 us; powerup_short_excess at 1 us, a listed miss
   * - V1
     - The replica was still scaled from the first gate network, so its settling time at
       ss_1v62_85 (94.6 ns) was 1.4 times what the bypassed network needs, and it did not show
       the follower's slow top.
     - calibration aims at the wrong network
     - The replica copies the built network at eight times its resistance: the control level
       shifter's driver shared by the series gates of one throw and the shunt gates of the other,
       each through its series resistor, with long-channel pfets in place of the followers. Its
       comparison stays at 90% of VDDH.
     - replica bench (row replica_tracking, the replica's settling time over the real gates'
       rise to 90% of a held-on copy's level); switching bench (rows gate_tracking,
       width_over_rise_low and width_over_rise_high, and width_spare_ns printed beside them)
   * - V2
     - The mismatch rows ran at typical only, and one sample at ss_1v62_85 gave a shortfall of
       -0.24 ns.
     - fails cal_shortfall at a slow corner
     - The decision search runs in its own bench of the replica alone with a 0.5 ns largest step,
       which a 2 ns step had thrown off by 0.78 ns at ff_1v98_85. Its decision error is judged at
       every corner and at 3 sigma over ten fixed-seed samples at both slow corners.
     - decision bench (rows decision_error and decision_error_mismatch); calibration bench (rows
       cal_step_margin and the locked mismatch rows)
   * - V3
     - The replica bench drove PULSE and PULSE_B from ideal complementary sources.
     - the decision-error budget is not covered
     - The replica bench drives the replica from trsw_oneshot through the start and strobe level
       shifters, as in the top level, and searches the width through the bias current.
     - decision bench (row decision_error)
   * - V4
     - The stack bench read the off devices at 2 us, before the off common gate nodes settled,
       and took the threshold at the average p-well voltage.
     - off_stack_threshold may pass while the device conducts
     - The stack and compression benches hold each level from node voltages stored at settled bias
       beside the bench (benches/settled, with the command that found them), print the drift of
       every slow node over their last 500 ns, and judge each off device at every instant with the
       threshold at that instant's body bias. The settled figure misses: -0.268 V at ff_1v98_85,
       and three attempts within the architecture reached -0.159 V at best.
     - stack bench (rows off_stack_threshold, stack_restart and stack_drift_*, the planted stale
       start, caught by stack_restart); the
       threshold stands in the pending list as out of reach, with its figures
   * - V5
     - The compression bench held each level for 20 ns, so P1dB and the 20 dBm stress rows were
       transient figures.
     - P1dB judged unsettled
     - P1dB is interpolated between the small-signal gain and levels held at 15, 20 and 24 dBm from
       settled bias, and the stress rows are read at the end of the 20 dBm hold. Each held run's
       start is corrected for the FETs' internal body nodes, and no held run has a source with a
       breakpoint, so the drift rows are met (at most 1.2 mV against 3 mV).
     - compression bench (rows p1db, bypass_junctions, bypass_wells, bypass_gate_stress,
       compression_restart and compression_drift_*); `make sweeps`
   * - V6
     - The schematic left 0.092 dB of loss margin, and the straps of a drawn throw were estimated
       at 1.5 to 3 ohm.
     - insertion_loss likely fails once drawn
     - Stacked metal 3 to 5 plates over each stack, bias resistors beside the nodes they feed,
       the smallest well margins that pass DRC, and series devices of 1.4 mm instead of 1.25 mm.
       The drawn series path's straps and vias come to 0.211 ohm.
     - sparam bench on the drawn throw at every corner (row insertion_loss); `make extract`
       prints strap_ohm
   * - V7
     - The well junctions were plain diode elements inside the drawn cells, which LVS cannot
       match, while Magic extracts the wells as linear capacitors.
     - the extracted throw could lose or double its well junctions
     - The well nets are ports of the drawn cells, the junctions sit in the undrawn leaves
       trsw_pwell and trsw_dnwell, and the project's extraction of the throw removes exactly
       Magic's linear well capacitance. signoff refuses that extraction for the bypass stack,
       which runs on Magic's netlist and counts its wells twice.
     - LVS of trsw_throw and trsw_bypass; the pending row trsw_bypass_extraction
   * - V8
     - The logic's outputs reached the analog blocks through ideal bridges with 100 ps edges.
     - an ideal source stands between the IP's blocks
     - The kit's sky130_fd_sc_hd__buf_2 drives every logic output and sky130_fd_sc_hd__buf_1
       receives every logic input, as transistors from the kit's SPICE.
     - switching and calibration benches (trsw_calibrator in the top level)
   * - V9
     - After CAL_DONE every CTRL edge still raised START, and VDDH drove the replica through its
       reset device for the whole pulse.
     - wasted energy at every edge
     - START is gated off while HOLD_N holds the replica.
     - static bench (row edge_charge)
   * - V10
     - The S-parameter post script had no test, a Touchstone file cut at a record boundary was
       accepted, the crossings left out the calibration bench, and a design note was stale.
     - figures unproven
     - Tests of the post script with unequal values in both orders, the point count checked on
       read, the calibration bench and the logic build in `make crossings`, the note rewritten.
     - the measures' tests; `make crossings`
   * - V11
     - No switching run had a second CTRL edge late in the first pulse.
     - switch_time in use unproven
     - A run of the core and the one-shot at the settled code with the second edge at 80% of
       the pulse, into each throw.
     - switching bench (row switch_time_retrigger)
   * - V12
     - The bypass bodies forward-bias their source junctions while the bypass is on, which drives
       the kit's vertical NPN.
     - closed, with the figures of the review's run
     - None. The design notes record the run.
     - the bypass bench, once, outside CI (the review's run)
   * - V13
     - The bypass follower stops a rising series gate near VDDH less a threshold, so the loss
       stays above its settled value for hundreds of nanoseconds after each edge.
     - no row fails
     - The switching bench prints the loss above the settled loss 100 ns and 400 ns after each
       edge. The model carries the follower's top and prints its time to come within 0.1 dB of
       the settled loss, and the datasheet gives both.
     - switching bench (excess_loss_100ns_db, excess_loss_400ns_db); model bench
       (loss_settle_ns); the datasheet's switching section
   * - V14
     - Magic extracts each finger as a device, which would make the switching bench far too slow
       with the drawn throw.
     - CI fails on time-outs once the layout keys are set
     - The project's extraction merges each device's fingers (12 devices for one throw), and the
       switching bench runs the whole switch once for one edge and the core alone from settled
       states for the rest.
     - the bench times that `make test` prints with the drawn cells in
