=====================================
orpwaft design review
=====================================

1. Scope
========

The plan was reviewed twice before design work, by reading it against the specification and
working concrete cases through it. The first round found R1 to R13, and the plan was fixed before
anything was built. The second round found S1 to S5 by reading alone. This page keeps both as the
project's own table, with the test or run that covers each finding. A run that belongs to a part
not yet built is named as such, and the finding then stands on signoff/pending.

2. First round
==============

Table 1 lists the findings of the first round. Severity is serious where the lane fails outright
and moderate where a budget or a run is short.

.. list-table:: Table 1. First-round findings
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each unit inverts, so a chain cleared to all zeros flips at re-arm and fires STOP early;
       a transmit tail tied to 0 puts a short pulse on the line when D7 is 0.
     - serious
     - Polarity is kept by position. The clear forces the alternating rest pattern, the tail is tied
       to the level that reaches the line as 0, and the capture register restores true data.
     - Deserialiser bench with a walking one and a walking zero; lane PRBS at tt.
   * - R2
     - STOP half a unit beyond latch node 7 latches the pilot and loses D7.
     - serious
     - STOP sits 8.5 units beyond latch node 0, less the STOP-to-freeze delay. Release is budgeted
       against the next pilot, 1250 - 8.5 TU after STOP.
     - Deserialiser bench (STOP to release); lane PRBS.
   * - R3
     - Two dead lanes leave no code passing 16 lanes, so the sweep reports a calibration failure.
     - serious
     - A 17-bit pass mask a code; lanes failing at the window centre are the failed lanes.
     - Cocotb cases of the logic, not built yet (pending: logic).
   * - R4
     - The ring's extra inversion and enable gate are trimmed as unit delay.
     - serious
     - The ring holds exactly ten units; the residual is taken out of the count target.
     - Trim bench, not built yet (pending: replica-rings, trim rows).
   * - R5
     - The freeze delay pulls the sampling point off the bit centre.
     - serious
     - The STOP tap is advanced by the typical STOP-to-freeze delay.
     - Deserialiser bench (common sampling offset); margin bench, not built yet.
   * - R6
     - Coarse trim decisions on 64-clock counts can go the wrong way.
     - serious
     - Coarse decisions count 128 clocks, the last ones 512.
     - Model training trace, not built yet (pending: logic, link-model).
   * - R7
     - The receive die's trim follows the transmit die, not 125 ps.
     - serious
     - A replica ring on the receive die, counted against the forwarded clock.
     - Trim and training benches, not built yet.
   * - R8
     - A one-UI bit dies inside the chain when one inverter carries all the starving.
     - serious
     - Starving is spread over the three inversions, no ramp longer than 0.5 UI.
     - Pulse bench (link.py pulse): width loss after nine units at the chosen code.
   * - R9
     - A linear DAC's delay step grows with delay and misses 2.5 ps at 138 ps.
     - serious
     - Geometric DAC steps of about 1 % a code.
     - DAC sweep bench (link.py dac) on each die; trim rows later.
   * - R10
     - Half a 2 ps step spends the whole trim tolerance.
     - serious
     - The step budget is 1.25 ps at 125 ps.
     - DAC sweep bench; trim rows later.
   * - R11
     - 32 fins give 1.65 ps of mismatch a unit and cost energy.
     - moderate
     - Mismatch budgeted at 20 ps at D7 and energy recounted.
     - Margin bench with mismatch seeds, not built yet; lane energy at tt.
   * - R12
     - The CI budget left out whole classes of runs.
     - moderate
     - Light characterisation in each run, short fault rows.
     - CPU seconds printed by every command bench.
   * - R13
     - Temperature inversion puts the slowest starved delay at ss and 0 C, which no pairing reaches.
     - serious
     - Trim rows run at 0, 25 and 105 C; supply row at both ends.
     - DAC sweep bench at 0, 25 and 105 C; trim rows later.

3. Second round
===============

The second round worked five cases through the plan by reading alone. Table 2 lists them with
their state in this build. A case whose part is not built stands on signoff/pending under its own
key, and its rule is written here so that the part is built to it.

.. list-table:: Table 2. Second-round findings
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix or rule
     - State and coverage
   * - S1
     - Codes frozen after training. A receive die trained at 0.665 V whose supply then rises to
       0.735 V moves D7's sampling point by about 42 ps against about 24 ps of margin a side, and
       drift over temperature has no budget.
     - serious
     - Both rings are counted periodically in mission mode and each code is stepped by one at a
       time, keeping the receive offset found in training. The drift left after that is a line of
       the margin budget, and the training bench gets a drift case.
     - Not built yet (rings and logic). Pending as case-drift-retrim.
   * - S2
     - The receive sweep can lose strobes at its slow codes, so the retimer write pointers of two
       lanes end a word apart while each lane's own PRBS check still passes.
     - serious
     - After the final receive code is set, the lines are held idle, every deserialiser and
       retimer pointer is reset, all lanes restart on one common frame, and a cross-lane marker is
       checked before mission mode.
     - Not built yet (logic). Pending as case-retimer-realign.
   * - S3
     - The serialiser has no input register, so data that changes inside the load window (EN low
       for about 0.8 TU after the word-clock edge) loads partly old and partly new bits.
     - serious
     - The logic launches d[7:0] from falling-edge registers, and the flow constrains their setup
       and hold against the EN window. The lane bench changes d[7:0] at the word clock's falling
       edge, half a frame before the load.
     - Lane bench follows the rule (PRBS at tt). The registers and the flow constraint are not
       built yet. Pending as case-load-window.
   * - S4
     - One weak lane that passes only at the edge of the common window pulls the shared receive
       code to the last passing code of every healthy lane.
     - serious
     - A minimum common window width. A lane that narrows the window below it is treated as
       failed, the centre is taken on the others, and more than one dropped lane is unrepairable.
     - Not built yet (logic). Pending as case-weak-lane-window.
   * - S5
     - A fast receive die releases its chain before D7 has left the chain's input, so the rest of
       D7 enters the cleared chain with pilot polarity and STOP fires early.
     - serious
     - The release is timed from starved delay elements on the die's own references, so it tracks
       the unit delay, and it must come after the latest end of D7 at every pairing.
     - Built: the deserialiser's release is timed by starved delay elements (des_timer,
       des_delay). The lane passes PRBS7 at all five pairings (128 bits each, schematic). The
       project's own row that measures release against the end of D7 at every pairing is not
       written yet. Pending as case-release-after-d7.
