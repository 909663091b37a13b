=====================================
orpwaft design review
=====================================

1. Scope
========

The plan was reviewed twice before design work, by reading it against the specification and
working concrete cases through it. The first round found R1 to R13, and the plan was fixed before
anything was built. The second round found S1 to S5 by reading alone. The first transistor lane was
then reviewed as built and found L1 to L10, the lane that trains itself found T1 to T11, and the
lane with its margin bench found M1 to M17. This page keeps them as the project's own tables, with the test or run that covers each finding. A
finding whose part is not built, or whose row is not met, stands on signoff/pending.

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
     - Cocotb cases clean, dead_lane, two_dead_lanes and no_lane_passes in the logic bench and the
       training bench at every pairing.
   * - R4
     - The ring's extra inversion and enable gate are trimmed as unit delay.
     - serious
     - The ring holds exactly ten units; the residual is taken out of the count target.
     - Trim bench at nine conditions (trim_error, ring_residual). The built ring closes with an extra
       stage instead of an early tap (finding L6).
   * - R5
     - The freeze delay pulls the sampling point off the bit centre.
     - serious
     - The STOP tap is advanced by the typical STOP-to-freeze delay.
     - Lane at every pairing (sample_offset, met at every lane point at commit cb923cb); margin bench,
       not built yet.
   * - R6
     - Coarse trim decisions on 64-clock counts can go the wrong way.
     - serious
     - Coarse decisions count 128 clocks, the last ones 512.
     - Logic bench and training bench at every pairing (ring_trim and clean cases).
   * - R7
     - The receive die's trim follows the transmit die, not 125 ps.
     - serious
     - A replica ring on the receive die, counted against the forwarded clock.
     - Trim bench on the receive die at the logic's ring code; training bench.
   * - R8
     - A one-UI bit dies inside the chain when one inverter carries all the starving.
     - serious
     - Starving is spread over the three inversions, no ramp longer than 0.5 UI.
     - Pulse bench (link.py pulse): width loss after nine units at the chosen code.
   * - R9
     - A linear DAC's delay step grows with delay and misses 2.5 ps at 138 ps.
     - serious
     - Geometric DAC steps of about 1 % a code.
     - Trim bench at nine conditions (trim_step, trim_monotonic, trim_reach_fast, trim_reach_slow).
   * - R10
     - Half a 2 ps step spends the whole trim tolerance.
     - serious
     - The step budget is 1.25 ps at 125 ps.
     - Trim bench at nine conditions (trim_error, trim_step).
   * - R11
     - 32 fins give 1.65 ps of mismatch a unit and cost energy.
     - moderate
     - Mismatch budgeted at 20 ps at D7 and energy recounted.
     - Margin bench at ss with mismatch seeds 0 to 4 (margin_slow); lane energy at tt.
   * - R12
     - The CI budget left out whole classes of runs.
     - moderate
     - Light characterisation in each run, short fault rows.
     - CPU seconds printed by every command bench.
   * - R13
     - Temperature inversion puts the slowest starved delay at ss and 0 C, which no pairing reaches.
     - serious
     - Trim rows run at 0, 25 and 105 C; supply row at both ends.
     - Trim rows at nine conditions; supply row at ss at 0 and 105 C.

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
     - Built. The logic counts both rings in mission mode and steps each code by one. The drift_retrim
       case passes in the logic bench and in the training bench at every pairing (model).
   * - S2
     - The receive sweep can lose strobes at its slow codes, so the retimer write pointers of two
       lanes end a word apart while each lane's own PRBS check still passes.
     - serious
     - After the final receive code is set, the lines are held idle, every deserialiser and
       retimer pointer is reset, all lanes restart on one common frame, and a cross-lane marker is
       checked before mission mode.
     - Built. The realign case passes in the logic bench and the training bench at every pairing
       (model).
   * - S3
     - The serialiser has no input register, so data that changes inside the load window (EN low
       for about 0.8 TU after the word-clock edge) loads partly old and partly new bits.
     - serious
     - The logic launches d[7:0] from falling-edge registers, and the flow constrains their setup
       and hold against the EN window. The lane bench changes d[7:0] at the word clock's falling
       edge, half a frame before the load.
     - The falling-edge registers are built (orpwaft_tx_top) and the lane bench changes d[7:0] at
       the word clock's falling edge. The flow's constraint is not built. Pending as case-load-window.
   * - S4
     - One weak lane that passes only at the edge of the common window pulls the shared receive
       code to the last passing code of every healthy lane.
     - serious
     - A minimum common window width. A lane that narrows the window below it is treated as
       failed, the centre is taken on the others, and more than one dropped lane is unrepairable.
     - Built, with a minimum window of 4 codes. The weak_lane case passes in the logic bench and the
       training bench at every pairing (model).
   * - S5
     - A fast receive die releases its chain before D7 has left the chain's input, so the rest of
       D7 enters the cleared chain with pilot polarity and STOP fires early.
     - serious
     - The release is timed from starved delay elements on the die's own references, so it tracks
       the unit delay, and it must come after the latest end of D7 at every pairing.
     - Built. Own row release_after_d7 in the lane at every pairing.

4. Review of the first lane
===========================

The first lane was read as built (netlists, benches and the logs of a whole CI run) and then rerun at
ss and tx_ff_rx_ss with the internal nodes of both dies saved. L1, L2 and L5 were checked by
simulation on the bench's unit chain. Table 3 lists the findings, the fix made in this build and the
run that covers each.

.. list-table:: Table 3. Findings on the first lane
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The unit chain that picks codes has no tap on the unit output, which both real chains carry.
       At tt code 35 the tap moves its unit from 125.3 to 131.7 ps, so the real chains miss the trim.
     - serious
     - Every unit output of the characterisation chain carries a des_tap, and the characterised unit delay is that of a one-UI train, because a unit that switched one UI earlier runs 0.2 to 0.3 % faster.
     - Own row chain_match (trim bench, nine conditions): the real chains at the logic's codes within 0.3 ps of the characterised unit delay.
   * - L2
     - Code 63 reaches only 114.5 ps at ss 105 C and 112.5 ps at ss 0 C, about 2 ps more on the real
       chains, against 112 ps. The operating point failed at some codes and the fallback read 4 ps slow.
     - serious
     - The trim range was re-centred (bias_core) and the supply term of the core was rebuilt, so code 63 reaches 104.4 ps at ss 0 C and code 0 gives 158.2 ps at ff 105 C. The node shunt of 1 Gohm lets the operating point converge at every code, and the fallback is gone.
     - Trim rows at nine conditions; the sweep writes every step to trim_sweep.csv.
   * - L3
     - One bias block serves 17 lanes, but every bench gave a lane its own block, so settling after a
       code change was about six times faster in the bench than in the slice.
     - moderate
     - Every bench hangs the other sixteen lanes' starving gates and decoupling on each die's references (spice/slice_load.sp), and the DAC's output copies are four times wider.
     - Trim bench: settle_clocks and settle_residual_pct after a one-code step with the slice's load.
   * - L4
     - A lane cost 3.7 CPU s a UI unloaded and about twice that in CI, which puts CI past its limit on
       two cores.
     - serious
     - The lane starts from the bias state with the references held, flushes the transmit chain under reset, measures the neighbours' latency in the same run, and runs at a 2.25 ps step with reltol 1e-3 (a 2.5 ps step stopped at the strobe's fall at ff). The tail was cut to 0.75 frame, the characterisation and trim runs end once their last timed crossing is past, and the model takes every lane of a word clock in one batch. The whole CI run at 92cfbeb took 158 CPU minutes against 200, which meets the budget. The transistor lane itself still costs 2.55 to 3.43 CPU s a UI in that run against 1.5 in the plan, so that part stays open.
     - cpu_s and lane_cpu_s_per_ui printed by the lane; CI budget table of the datasheet. Pending as lane-cpu.
   * - L5
     - Uneven code steps at the top-bit carry would upset the sweep. Simulation refuted the 2.8 ps carry
       (0.87 ps at tt), so the case does not hold.
     - wrong
     - None needed. Steps vary by about 1.5 times from code to code, which the sweep's centre and a
       retrim by one code tolerate.
     - Trim sweep listing at every condition.
   * - L6
     - Ten units of three inversions do not oscillate, and the plan's early ring tap does not exist in
       the built unit.
     - serious
     - The ring takes its odd inversion from an extra stage (ring_close) between unit 0's mux and its delay element. Its starving gates sit on the die's references as the chains' do, and ring_en stops it through unit 0's mux. The count target (508 counts in 512 word clocks) takes out the typical residual of 9.9 ps against the data's unit delay.
     - Own row ring_residual (trim bench, nine conditions), 0.02 to 0.25 ps in the runs of the design notes, Table 12.
   * - L7
     - In frames with D0 = 1 stop is still high when rel falls, and frz climbs to 26 to 29 % of the
       supply before stop pulls it back.
     - serious
     - des_delay holds rel high until stop has fallen.
     - Own row stop_before_release (lane, every pairing).
   * - L8
     - At ss capture sits 26 to 31 ps past the centre of the sampling window.
     - serious
     - The capture clock is driven from stopb, one inversion, which brought ss from +25 to +10 ps, and tt sits at -14 ps. Two releases of the precharge unit from the serialiser's delay element were tried and reverted (design notes, Table 6). Data against the pilot moves by 11 ps with the transmit corner, one-UI fronts of a slow transmit die arrive up to 28 ps early, and data fronts gain on the pilot by up to 1.4 ps a unit in the receive chain. Open after three attempts.
     - Own row sample_offset (lane, every pairing), met at every lane point at commit cb923cb.
   * - L9
     - The lane never settles. The receive unit drifts from 128.2 to 126.2 ps over the run.
     - moderate
     - Frames are counted from the first one whose frame before it moved every reference by under 0.5 mV, and the drift is printed.
     - Lane: first_counted_frame, ref_drift_mv, unit_rx_first_ps and unit_rx_last_ps.
   * - L10
     - Release bumps still transmit nodes by 14 to 27 % of the supply, and frz dips to -0.19 V at every
       STOP.
     - moderate
     - frz's devices were reordered away from selb, which brought its dip from 29 % to 7 to 8 %. The transmit chain's release bump was charge sharing through the next unit's mux. The serialiser's output stages stay boosted on a keep window past release, which brought it from 18.6 and 28.5 % to 10.1 and 12.1 % (ss and ff).
     - Serialiser and deserialiser modes of link.py print bump_pct; the lane prints frz_dip_pct.

5. Review of the trained lane
=============================

The trained lane was reviewed as built at 1558d3e and found T1 to T11. Table 4 lists each finding
with the fix made in this build and the row or run that covers it.

.. list-table:: Table 4. Findings on the trained lane
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The receive code is trained on a model whose receive timing is not the lane's. At tt, codes
       34 and 34, the model's receive unit is 125.05 ps, but in the lane the pilot runs 124.0 ps a
       unit, unit 0 (driven by the receiver) 119.5 ps, and the pilot leads its data by 8.1 ps at
       launch where the model's launch offset is zero. The bits tilt by -1.16 ps each and D7
       samples 14.2 ps early.
     - serious
     - The characterisation times the receive die from its pad as the lane drives it (pilot and
       train units, unit 0 for each, STOP, the flops' clock and every tap) and the transmit die's
       launch of a frame (each slot against the pilot, the driver's fall against its rise, and the
       shift of an edge after a one-UI run). The model takes each of them.
     - Own row sample_tilt (lane, every pairing), met at every pairing on the ring code (lanes at
       commits e1e9123 and cb923cb), and the model's offsets printed beside the lane's.
   * - T2
     - Only a coarse sampling knob exists. One receive code moves D7 by about 10 ps and D0 by
       1.25 ps, while the common offset swings from -3.7 ps at tt to +9.7 ps at ss and -20 ps at ff
       with passives at 1.2 (X4).
     - serious
     - A 4-bit fine phase delay (ser_phase) on the precharge unit's select delays the pilot's launch
       against the data by 2.3 to 2.8 ps a code at tt, 1.6 to 2.2 at ss and 3.0 to 3.5 at ff. Every
       characterisation measures the sixteen codes and gives them to the model as phase_offsets_s. A
       later pilot takes its time from its own slot, which bounds the late end of the range (design
       notes, section 1.14). The ring code stays the operating receive code, where the bits carry no
       tilt, and the search finds the window's edges four receive codes either side, by halving
       over the phase codes, then sends their mean (datasheet, section on training). On the model the
       window is about 90 ps wide against a phase range of about 40 ps, so a search over the phase
       codes at the operating code alone saw no edge and kept code 8 (design notes, section 1.14).
       The lane runs at the codes that the logic found.
     - Own rows phase_monotonic and phase_reach (training bench, every pairing); every trained case
       checks the phase code against the centre that the model's edges give; phase_edge;
       sample_offset and sample_tilt in the lane.
   * - T3
     - On a slow transmit die (tx_ss_rx_ff) a one-UI high peaks at 0.593 to 0.640 V at the pad and
       its falling front arrives up to 22.8 ps early. Driver rise and fall are 83.7 and 78.2 ps at ss
       against 49.5 and 50.5 ps at tt.
     - serious
     - The output stage is 40 ohm at tt on both sides with an slvt pull-up, 58.3 and 57.4 ohm at ss,
       and the third stage is skewed so that rise and fall match (69.6 and 70.0 ps at tx_ss_rx_ff).
       An isolated one-UI pulse at the receive pad is 122.2 to 124.3 ps wide at the five corners and
       peaks at 98.4 % of the supply at ss. In the lane every one-UI high peaks at 95.9 % of the supply
       or more at the receive pad at ss and tx_ss_rx_ff, and with the neighbours switching the
       narrowest is 118.4 ps at ss, because the output resistance at ss cannot drop much further
       while tt stays at 40 ohm or more.
     - Own row driver_pulse_width (driver deck, every corner, 120 to 130 ps). The deck also prints the
       lone one against both neighbours (pulse_width_against_ps). Lane at tt, ss and tx_ss_rx_ff.
   * - T4
     - The sampling-offset row reads the latch nodes, not the flops. At tt, against the flop's own
       clock, every bit samples 20.7 to 29.4 ps early at the flop inputs, against -14.2 ps at the
       latch nodes. The 1-fin taps lag their nodes by 15.8 ps (even) and 19.1 ps (odd), and the
       flop clock lags cap by 14.6 ps.
     - serious
     - sample_offset reads each flop's d pin against its own clock (clki). The trailing front of a
       frozen bit takes its unit's own delay, so node 1's window no longer takes unit 0 at the
       chain's mean.
     - Own row sample_offset (lane, every pairing), met at every lane point at commit cb923cb, after
       the model's fit of the held receive run and the serialiser's phase ends (design notes,
       section 1.11).
   * - T5
     - A lost or extra strobe in mission mode shifts a lane by a word for good, and nothing detects it.
     - serious
     - Each retimer's write pointer crosses into the word clock Gray-coded. Its distance to the read
       pointer, taken as mission mode begins, is watched on every lane in use. A change that holds for
       4 clocks sets the sticky slip bit and the lane, and every lane is realigned.
     - dropped_strobe and extra_strobe: slip bit and lane, lane map and codes unchanged, payload
       right after the realignment.
   * - T6
     - A failed lane that strobes without frames starts the common read early, so repair never
       completes.
     - serious
     - The common read is started by lanes in use only.
     - stuck_lane (repaired) and stuck_spare (trained unrepaired, spare bit set), payload checked.
   * - T7
     - At code 0 and 63 the retrim gives up silently, and the sweep counts a clamped code more than
       once.
     - serious
     - The sweep takes 17 distinct codes, slid inside 0 to 63. A trim or retrim that leaves a die at
       code 0 or 63, or a trim out of tolerance, sets that die's sticky bit in ALERTS.
     - retrim_at_end (transmit code 63, bit set, still trained); weak_lane_high_code (ring code 60,
       lane 9 repaired).
   * - T8
     - Training restarts only from idle, and a reset of the receive die does not reach the transmit
       die.
     - serious
     - Start is taken in idle, failed and mission. Every training first aborts the transmit die's trim
       job over the sideband, and a search aborts a job in flight on either die. The bench pair takes
       a reset for each die.
     - receive_reset_in_retrim (one transmit report, after a whole search);
       restart_after_unrepairable; retrim_at_end ends with a start in mission mode.
   * - T9
     - The bias can't trim at legal crossings of process and resistor spread. With ff and resistors
       at 1.2 the fastest code gave 138.2 ps at 105 C and 125.5 ps at 0 C, where the supply step was
       11.0 %. With ss and passives at 0.8 the slowest code gave 137.6 ps.
     - serious
     - The core's resistor subtraction is replaced by supply steering. A slvt pair on a tail of
       0.64 of the core's current compares 0.57 VDD with VGS(MN1) and takes its share from the DAC's
       input, so the supply slope scales with the current and is steepest at ss. The sweep now spans
       89.7 to 145.8 ps with ss and passives at 0.8 and 98.3 to 178.8 ps at ff 105 C with passives at
       1.2, and the supply step is 1.83 % at ff 0 C with passives at 1.2 (design notes, section 1.13).
     - Own rows crossed_reach_fast_low to crossed_monotonic_high (sweep at X3, X4 and X5),
       supply_step_corners (supply at tt and ff) and crossed_supply_step (supply at X4).
   * - T10
     - The kit's stock SDC declares one clock, so a flow run with it times none of the logic's
       crossings (the 17 strobe clocks, the ring clocks and the falling-edge launch of d[7:0]).
     - serious
     - The project's own SDC comes with the logic's flow script, which is not built yet.
     - Flow rows and the flow fault, on signoff/pending until the flow is built.
   * - T11
     - The margin bench cannot fit CI's budget as planned. The lane costs about 3.1 CPU s a UI,
       and the leanest margin bench about 120 CPU minutes.
     - serious
     - CI is budgeted by the wall time of a whole run on 8 cores. The STOP tap fault is aimed at a
       model row at tt (stop_position), one training run in place of five. The capture flop has 16
       devices in place of 24. Both commands of the README set up a fresh machine, and make lane runs
       the typical lane alone.
     - CI budget table of the datasheet from the whole runs on 8 cores (28.7 minutes at ca6caa5,
       45.6 at 2e3f801 with other runs beside it, 36.5 at 3fd9b9b with the machine to itself)
       and on two cores (105.5 minutes at 10a0944).
   * - T12
     - The pilot, where D0 is 0, is a one-UI pulse that the receive chain narrows a unit at a time,
       and STOP does not fire on one narrower than about 100 ps at node 0 (ss, nominal; 101 to 109 ps
       with mismatch seeds 1 to 4). Data early against the pilot narrow it, so the early side of the
       window at ss lies between 18 ps (passing) and 31 ps (failing), not near the half UI that
       sampling allows, and the model without the limit placed it 30 ps out.
     - serious
     - Every characterisation measures the chain's narrowest pulse, and the model loses a frame that
       holds a narrower pulse. The limit is the units' own, about 0.78 of a unit delay (design
       notes, section 1.19), and a pilot slot longer than one UI moves the window rather than
       widening it (section 1.17), so the early side stands as it is.
     - Margin bench at every pairing and at ss with mismatch seeds (margin_slow, model_margin,
       margin_corners, margin_double_wires).


6. Review of the margin
=======================

The lane with its margin bench was reviewed as built at dd2c34f and found M1 to M17. Table 5 lists
M1 to M5, which concern the margin itself, with the fix made and the run that covers each. M6 to M17
(the supply in time, mission mode and the documents) come with the logic's next step, and stand on
signoff/pending until then. One case was found while building the fixes, and it is listed last.

.. list-table:: Table 5. Findings on the margin
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The printed margin was the model's less 0.125 UI at every one-run point, each side known only
       to 12.7 ps, so model_margin could not be judged (at tx_ff_rx_ss anywhere from +13.7 to
       +34.3 %).
     - serious
     - The bench finds each edge on the transistors while its run goes: the model's worst frames as
       probes, bisected to 1.4 ps on the delays set, then the whole pattern at the last passing delay,
       retreating where it fails. Each side's pass and fail are printed as read at the pad, and the
       model is judged against the middle of each bracket with its half-width printed (design
       notes, section 1.21).
     - Margin bench at every point of the whole run at commit 5a673bf (margin_slow, model_margin,
       margin_corners, margin_double_wires; Table 20 of the datasheet): every side bracketed within
       1.4 ps on the delays set, the model within 0.4 to 11.8 % at the five pairings. Tests of the
       search, the side's result and the pad reading in tests/test_margin.py.
   * - M2
     - A dead pilot's errors spilled over the recovery frames, and one more lost frame could make a
       false late failure.
     - moderate
     - Every group is followed by fillers, a group counts only after a clean frame, and the frame
       after a group counts against it. After a failure the receive die is reset, as the logic
       resets it between its tests, because a lost pilot held the chain out of step for as long as
       the frames repeated. Each error is printed with its frame and bit.
     - Margin bench (margin_resets and the error lines of every point; one to four resets a point
       in the whole run at commit 5a673bf); tests of the steering with a lane that spoils frames
       until a reset.
   * - M3
     - The early side ends at a cliff whose cause was unknown.
     - serious
     - Found: every inversion of a unit is a starved ramp, and a pulse narrower than about 0.78 of
       a unit delay finds each ramp node short of its rail, so it narrows faster at every unit until
       STOP's starved node no longer reaches its threshold. No size inside the budget moved it
       (design notes, section 1.19).
     - Runs by hand on the margin deck at ss and tt with every node of the chain saved (commit
       b56ecb1), and a standalone chain with size trials; the characterisation's pulse run in every
       bench run (pulse_min_ps).
   * - M4
     - The notes' remedies for the early side were overstated.
     - moderate
     - Corrected: a longer pilot with STOP in place trades the late side for the early side, and
       moving the sampling point with it spends the 72 to 80 ps from release to the next pilot at ss
       (37.5 ps with the wire loads doubled).
     - Design notes, sections 1.17 and 1.19.
   * - M5
     - No bench checked the narrowest lone bit, and the model lost only narrow pilots.
     - moderate
     - The lane prints the narrowest lone bit at node 0 and at the last node both its fronts cross,
       and its room over the characterised pulse limit. The model loses a frame that holds any pulse
       narrower than the limit.
     - Own row lone_bit_room (at least 10 ps, every pairing; 18.9 to 25.7 ps in the whole run at
       commit 5a673bf); model tests of narrow lone bits in tests/test_margin.py; lane tests in
       tests/test_timing.py.
   * - N1
     - Found while building M1 and M2: a pilot lost in the chain held the deserialiser out of step,
       strobing about 240 ps late and capturing wrong words, for all 116 frames that followed when
       the frames repeated (margin bench by hand at tt, commit 6951b81). In mission mode the logic
       watches the strobes and not the words, so such a lane is not flagged.
     - serious
     - The margin bench resets the receive die after a failure. Flagging and resetting a lane that
       captures out of step in mission mode is not built.
     - On signoff/pending (case-lost-pilot-lock).

