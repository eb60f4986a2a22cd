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
     - bypass bench (row bypassed_tau) and the planted fault bypass_resistor_ten_times; the
       model's fitted time constant is not built yet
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
     - RST_N may rise only after both supplies and IBIAS have settled; the datasheet and the port
       table say so.
     - the rule of use under the port table in the README (no bench)
