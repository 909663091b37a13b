=====================================
orpwaft design notes
=====================================

1. Failures met in design
=========================

Each note gives what failed, its cause and the fix. Runs are on the schematic unless a note says
otherwise.

1.1 Channel
-----------

.. list-table:: Table 1. Channel model
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first loss figure was read at 1 MHz instead of 4 GHz.
     - In ngspice 45 ``ac lin 2 1meg 4g`` returns a single point.
     - A three-point sweep, and the deck checks each frequency before it prints a figure.
   * - The coupling figure printed as ``15.56,0``.
     - The AC frequency vector is complex.
     - ``real(frequency[0])`` is used.
   * - ngspice warned of an incomplete set of K couplings in every section.
     - Three inductors carried only two couplings.
     - The coupling from neighbour a to neighbour b is added, taken from the capacitance matrix as
       in a uniform oxide.
   * - The pulse from the FFT of S21 rang, 1.5 % off the transient peak.
     - The sweep stopped at 40 GHz, where the line still passes 0.62.
     - The sweep runs to 100 GHz. The peak then agrees within 0.4 %.

1.2 Driver and receiver
-----------------------

.. list-table:: Table 2. Driver and receiver
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The slow pad eye on a lumped stand-in line was 349 mV with both neighbours switching.
     - The RC of a 50 ohm driver into the line.
     - The last stage was resized to 42 ohm at tt, which is also near the line's 44 ohm.
   * - Receiver duty-cycle distortion of -13.6 ps at a skewed pairing (stand-in line).
     - The receiver trips at half of its own supply while the pad swings to the transmit supply.
     - The first stage is 8/8 fins, which centres the skewed pairings (-5.0 and +4.5 ps on the
       interposer model) rather than zeroing tt.
   * - 3.3 ps of duty-cycle distortion at tt.
     - The restoring inverter with equal fins fell late.
     - The restoring stage is 6 p-fins over 5 n-fins.
   * - On a slow transmit die one-UI highs were cut short. In the lane at tx_ss_rx_ff (review of the
       lane at 1558d3e) they peaked at 0.593 to 0.640 V at the transmit pad and their falling fronts
       came up to 22.8 ps early, and the driver's rise and fall were 83.7 and 78.2 ps against 49.5
       and 50.5 ps at tt (design review T3).
     - The rvt output stage was 42 ohm at tt but 63.3 ohm (pull-up) and 59.3 ohm (pull-down) at ss
       (driver deck, commit e57a70f). Above the line's 44 ohm the far end reaches the full swing
       only after a second round trip, and the pull-up lost more drive than the pull-down, so rise
       and fall parted at the slow corner.
     - The output stage is 40 ohm at tt on both sides, the low end of its range, with an slvt pull-up
       (255 fins) that tracks the rvt pull-down (273 fins) to 58.3 and 57.4 ohm at ss. Attempt 1
       kept the third stage at 80/64 fins, and the rise then led the fall by 5.4 ps at the transmit
       pad at tx_ss_rx_ff. Over the counted frames it widened one-UI highs at the receive pad to a
       mean of 129.5 ps and narrowed one-UI lows to 118.1 ps (lane at tx_ss_rx_ff, 128 bits, 0
       errors, eye 527 mV, sampling offset -2.9 ps, circuits of commit e57a70f with that driver).
       Attempt 2, as built, skews the third stage to 92/52 fins. Rise and fall are 69.6 and 70.0 ps
       at tx_ss_rx_ff, 70.2 and 70.6 ps at ss and 42.8 and 42.3 ps at tt. One-UI highs and lows at
       the receive pad average 125.2 and 122.4 ps at tx_ss_rx_ff against 125.9 and 121.4 before, and
       every one-UI high there peaks at 0.647 V (97 % of the supply) or more (lane, 128 bits each,
       circuits of commit 4714461). The eye at ss is 513 mV against 486 mV in the CI run at 92cfbeb.
       Widths and peaks in the lane are read at half supply from its pad waveform over the counted
       frames.
   * - With the neighbours switching, one-UI highs at the receive pad still narrow to 118.4 ps at ss
       and 120.5 ps at tx_ss_rx_ff (lane, as above). The driver deck gives 118.6 ps at ss and 120.5 ps
       at tx_ss_rx_ff for a lone one with both neighbours switching against it, against 122.2 and
       123.4 ps alone (commit ce738ac).
     - Crosstalk on a victim whose driver is 58 ohm at ss. The output resistance at ss cannot fall
       much below 1.45 times its value at tt while tt stays at 40 ohm or more. The neighbours' sources
       keep 50 ohm and 20 ps edges at every corner.
     - Not fixed by the driver. The lane carries every bit (0 errors of 128) with an eye of 513 mV
       at ss and 537 mV at tx_ss_rx_ff. D7 of the last frame, after the counted frames where the
       stimulus ends, is the narrowest one-UI high of each run (113.8 ps at 0.576 V at tx_ss_rx_ff,
       114.2 ps at 0.580 V before) and is not counted.

1.3 Benches
-----------

.. list-table:: Table 3. Benches
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first unit-chain run at code 0 ended before the falling wave front reached the last
       unit.
     - The chain deck used a fixed stimulus for every code, and code 0 is near 225 ps a unit.
     - The stimulus and the run length follow the slowest unit delay seen so far.
   * - A lane deck with the behavioural receive view would not start ("device already exists").
     - Two resistors named Rrst.
     - The behavioural view's load is named apart.
   * - The DAC sweep at tt showed two reversals and a 6.2 ps step between 112 and 138 ps.
     - At codes 43, 45, 52 and 55 the unit chain's operating point failed, and the bench's
       fallback (a run from power-up with the bias started at its own operating point) reads
       about 4 ps slow, likely because the chains' start-up disturbs the references.
     - Open. The fallback is listed on signoff/pending as a bench defect; its cure is an
       operating point that converges at every code, or a longer settling time in the fallback.
   * - The deserialiser block bench lost its first frame and misframed the rest at ff 105 C and
       0.665 V, and at ff with every passive at 1.2 (crossed corners, outside CI).
     - While reset is high the receive chain pulls vrefn from 298 to 289 mV, and the references take
       tens of ns to recover, so the first frames ran at about 135 ps a unit. The bench counted frames
       from the end of reset, while the logic waits 64 word clocks for the bias.
     - The bench holds the receive references through reset, as the lane does. 128 bits without
       error at ff 105 C and 0.665 V afterwards (deserialiser bench by hand).
   * - On a clean clone whose python3 lacked the project's packages, ``make lane`` stopped with
       "No module named 'numpy'" at both lane points of tt, 8 and 10 GBd. With the packages in
       place it ran both points and printed nothing until both had ended.
     - Only .ci/run installed the packages, and ``signoff sim`` at tt runs every point of the lane's
       rows there, the 10 GBd row's included.
     - ``make lane`` and ``make test`` first run flow/setup.sh, which installs Icarus Verilog with
       apt-get where it is missing and the packages of requirements.txt with pip. ``make lane`` asks
       for ui_ps = 125 alone and prints a line before each step. In a fresh clone at commit 5d05f5b,
       with a virtual environment holding no packages and an empty HOME, the set-up installed them
       and the lane ran (0 errors in 128 bits). The same clone at commit 5ce4dc1 gave the failure.
   * - The lane's STOP characterisation run missed the strobe at tx_ss_rx_ff.
     - Ending at its frame, it stopped before a fast receive die at 0 C strobed, because the first
       frame after reset runs slow.
     - The run keeps 200 ps past its frame.
   * - The trim bench cost 356 to 443 CPU s at each of its nine conditions in CI, 64 CPU minutes.
     - Every chain, ring and deserialiser run went on well past its last timed crossing, the die
       guesses and the settling runs stepped at 2 and 10 ps, and the bias sweep spent a failed Newton
       pass at every code before gmin stepping.
     - The anchor, train, deserialiser and ring runs stop once their last timed crossing is past, on a
       1 V/s ramp source (a stop on time adds a breakpoint and moved the train's last crossing by
       5 fs). The die guesses hold the references on ideal sources and step at 20 ps, the disabled
       ring's start at 20 ps, the settling runs at 50 ps, and the bias sweep skips the first Newton
       pass. Where the dies share process, supply, temperature and spread, the sweep's anchor chains
       run on the transmit die alone and serve both, as the rings already did. The receive die's own
       cards run about 0.01 ps slower, so its sweep figures moved by up to 0.016 ps, while each die
       keeps its own anchor at its nearest code. Paired runs before and after, two at a time: tt 25 C
       429 to 241 CPU s, ss 0 C 434 to 235, ff 0 C 461 to 261; codes unchanged, error, chain match
       and ring residual within 1e-5 ps, settling by 0.1 to 0.17 clocks. Two tries failed and were
       dropped: 20 ps steps with the bias blocks in the guess, and reltol 1e-3 in the guess (both
       "timestep too small"). Sharing one die in the train run was refused, because it would move the
       chain match at ss 0 C from 0.296 to about 0.307 ps, over its 0.3 ps row.

1.4 Lane integration
--------------------

.. list-table:: Table 4. Lane integration
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lane's operating point failed (gmin and source stepping) once the neighbour sources
       were connected, though the transmit die alone converged.
     - Numerical, with the default sparse solver. The same deck converged with KLU.
     - The lane decks run with KLU. No deck of the project uses .noise, which KLU breaks.
   * - With the receive die in place the operating point failed again.
     - The receive die's latches and capture flops have more than one DC solution.
     - The lane starts from zero (uic), and reset is held for 3 ns while both dies settle; the
       words are compared from the first strobe after reset.
   * - Started from zero, the bias block needed over 10 ns to charge its 1 pF decoupling
       (vrefn 0.26 V at 10 ns against 0.34 V running).
     - The reference currents are tens of microamperes.
     - Each run first finds both bias blocks' operating point at the chosen codes, and the lane
       starts with those node voltages. The block serves every lane and is up long before a lane
       runs, so this is its normal state.
   * - With those initial voltages the transmit die sent nothing: vrefp sat at 0.95 V.
     - Under uic a capacitor whose nodes are not all given starts empty, so the decoupling from
       vrefp to vdd pulled vrefp to the supply and beyond.
     - The supply nodes are given their voltages as initial conditions too.
   * - Two strobes and two corrupted words before the first frame (transistor lane at tt with an
       ideal stand-in for the bias).
     - Starting from zero, the transmit chain sends its settling edges onto the line, and reset
       was released at 1 ns while they still arrived.
     - Warm-up of 4 ns with reset held to 3 ns; strobes before the end of reset are not counted,
       and the eye is taken from the first pilot after the first word-clock edge. After the fix
       the same run captured 16 words with no error.
   * - The unit-chain characterisation cost 25 s a run.
     - A fixed long stimulus and 0.5 ps steps.
     - Five units, 1 ps steps, the stimulus sized from the slowest unit seen, and a code search
       that starts from the local slope of log delay against code (three to five runs a die pair).

1.5 Serialiser
--------------

.. list-table:: Table 5. Serialiser
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The pilot edge had no clean crossing at sout.
     - With a plain precharge transmission gate at sout, release shared charge between sout and
       the weak pilot output, which jumped to about 0.35 V and then crept up.
     - The precharge mux is a tenth unit with its own delay element, loaded with vdd.
   * - D7 cut to about 70 ps.
     - Boosting the precharge unit while the front that ends D7 was still inside it.
     - That unit is never boosted. Its loaded value equals its resting value, so it needs no
       settling.
   * - D7 came out 6 ps short.
     - Its closing edge launched from a tail tied to the rail is faster than an edge launched from
       a unit output.
     - The tail is a held unit (in and load at vdd).
   * - Data fronts launched up to 7 ps late, and the pilot led the grid by 11 ps at tt.
     - Boost was still on at release.
     - The boost window closes about two gate delays before the muxes switch back.
   * - The load at ss 105 C grew from 76 to 92 ps.
     - Boost opened 20 to 40 ps ahead of select and drained the stages' tail nodes.
     - Boost and select open on the same word-clock edge.
   * - EN low reached 112 ps at ff 105 C and shrank at ss, where the load is slowest.
     - The window closed on the delay element's output less gate delays.
     - The window closes on the delay element's fb output plus gate delays (96 to 106 ps).
   * - The pilot led the data grid by 1.6 to 5.6 ps.
     - Boosted units launch slower than the never-boosted precharge unit.
     - The precharge unit's mux is released slightly later. A residual of -2.6 to +3.1 ps
       remains, counted in the common sampling offset.

1.6 Deserialiser
----------------

.. list-table:: Table 6. Deserialiser
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Sampling on the hold loops (mux and the first two inversions) left about 105 to 117 ps to
       the next pilot instead of 168 ps, with metastable windows where an edge landed mid-loop.
     - The loop resolves by majority about 0.4 TU inside the unit.
     - Flops clocked at STOP sample the unit inputs (latch nodes 0 to 7) through taps. Hold and
       clear only re-arm the chain. This changes the plan and stands for review (section 4 of the
       datasheet).
   * - Boost was on while the chain was live, and a unit ran in about 55 ps.
     - One inversion too many in the boost and clear drivers.
     - Inversion count mended in des_timer.
   * - A spurious freeze at reset release.
     - The freeze latch was set from selb, which raced rst falling.
     - The latch is set from stop through its own NOR, and the capture clock comes from stop.
   * - The release timer never fired.
     - It started from stop, which falls as soon as the clear reaches node 8.
     - It starts from sel, which holds until release.
   * - The strobe came ahead of q on even nodes.
     - The qb outputs settle one inversion (about 13 ps) after q.
     - Nine stages of strobe delay instead of five.
   * - A 2 + 2 fin tap on fb added 4.2 ps to the unit delay.
     - Tap gate load.
     - 1 + 1 fin taps (2.1 ps), mirrored on every transmit unit.
   * - A tilt of about 2 ps a node and an offset of +6 to +13 ps at corners.
     - The references were trimmed on the first frame after reset, while they still recovered.
     - Trimming on the fourth frame; 500 fF of local decoupling on each reference in the block.
   * - In frames with D0 = 1 the freeze latch was set again while stop was still high, and frz
       climbed to 0.19 V (design review L7).
     - rel fell on a delay from sel alone, while stop falls late in those frames.
     - des_delay holds rel high until stop has fallen (an AOI21 last stage). Slack is 41 to 57 ps
       at every pairing, and frz stays under 8.5 mV after re-arm (lane).
   * - frz dipped to -0.19 V at every STOP.
     - selb's falling edge coupled in through the frz devices whose drains sat on selb.
     - The device order is swapped. The dip is 7.2 to 8.0 % of the supply (lane, every pairing).
   * - Capture sat 25 ps late at ss (design review L8).
     - Plain inverters between stop and the capture clock slow down on a slow die, while the
       window tracks the unit delay.
     - Attempt 1: the capture clock comes from stopb through one inversion. ss moved to +10.1 ps,
       but tt, ff and tx_ff_rx_ss sat at -14.0, -9.8 and -8.4 ps (lane in CI).
       Attempt 2: the precharge unit is released by a NAND of the word clock and the serialiser
       delay element's third inversion, two gates against the data's seven. tt moved to -7.0 ps but
       ss stayed at +9.7 ps, because the 1-fin gates after the starved stage slow down on a slow die
       with the data's gate path (lane at tt and ss).
       Attempt 3: the same release with 4-fin gates, no trim load and a fixed 4+4-fin load on the
       delay element. tt -7.5, ss -3.8 and tx_ss_rx_ff -8.2 ps, but tx_ff_rx_ss +16.5 ps, because a
       release that tracks gate delay moves the pilot by +20 ps on a fast transmit die and -14 ps on a
       slow one against the first design (lane at four pairings, ff not run). Attempts 2 and 3 were
       reverted.
       Node crossings of the first design show what binds. Data against the pilot at the transmit
       pad moves by 11 ps between a slow and a fast transmit die on the same receive die, fronts that
       end a one-UI run on a slow transmit die arrive up to 28 ps early, and data fronts gain 0.7 to
       1.4 ps a unit on the pilot in the receive chain, which tilts the window centres by about 1.3 ps
       a bit. The row stays open with -14.0 ps at tt as its worst figure. The next step is the cause
       of the early one-UI fronts on a slow transmit die.
   * - The serialiser's release bump stayed at 18.6 % of the supply at ss and 28.5 % on a fast
       transmit die (design review L10).
     - Charge sharing between the next unit's mux output and the starved chain node when the mux
       reconnects at release.
     - Attempts 1 and 2 were dropped: aligning sel and selb gave 17.1 % but moved data launch by 1.3
       to 4.1 ps, and halving the mux's load-side gates gave 27.5 %. Attempt 3: the output stage's
       boost devices of every serialiser unit take their own enable (keep), which ser_en_gate holds
       on for about 21 ps past release from the word clock and the window delay element, so the
       boosted stage supplies the charge the reconnecting mux takes. waft_unit ties keep to boost, so
       the deserialiser, the rings and the characterisation chains are unchanged. The worst bump
       fell to 10.1 % at ss and 12.1 % at ff and tx_ff_rx_ss (serialiser bench), and data against the
       pilot moved by up to 1.4 ps at ff. With 4-fin clock inputs on the keep gate release came
       2.6 ps later, so they are 1 fin. About 10 % remains because the 2-fin transmission gate moves
       charge faster than the boost device, in series with the 8-fin sram switch, can replace it.
   * - The lane's first runs after the capture change exited with "no capture".
     - Capture now comes about a picosecond before stop, and the measure searched after stop.
     - Capture and freeze are found from the pilot at node 8.
   * - The eight capture flops held 192 of the receive die's 603 devices (27 % with its bias
       block), and a lane's CPU goes almost all to device evaluation.
     - Both latches of the 24-device flop had a clocked keeper, and the slave drove q and qb through
       inverters of its own. The master holds only from STOP to the clear, 90 to 170 ps a frame (lane
       at tt and ss), and qb already has the polarity that the slave node needs.
     - des_flop has 16 devices (commit 5d05f5b, the same netlist in every run below). The master has no
       keeper, the slave's inverter drives q, and qb closes the slave's loop through a transmission
       gate that is on while clki is low, so nothing fights the slave gate. Ports, local clock and clki
       are as before, and the receive die falls to 539 devices. Against the 24-device flop (commit
       5ce4dc1), the lane at tt and ss (128 bits each) and the deserialiser bench at tt, ss and ff (128
       bits each) gave 0 errors, and stop_rel_slack, release_after_d7 and sample_offset moved by at
       most 0.04 ps. Those figures are timed at the latch nodes against cap. Against clki the flop
       itself samples later: the latest input edge still captured lies 9 to 13 ps before clki's
       mid-swing at tt, 13 to 17 ps at ss and 7 to 10 ps at ff, against 20, 28 and 15 ps, because the
       old master's keeper came on with clkb one gate ahead of clki (one flop by hand, 1 ps step).
       Clock to q is 9 to 16 ps, as before. The master floats only while cap is high, and cap is low
       through reset and between frames, so a stored word is held statically. The lane at ff and
       tx_ss_rx_ff (128 bits each) gave 0 errors, with eye and sampling offset as in the whole run at
       92cfbeb to the digits printed there (709.5 and 510.2 mV, -9.38 and +7.05 ps). Run side by side
       with the old flop, the lane at tt took 5.7 % less CPU in its transistor run and the deserialiser
       deck 8.5 and 9.5 % less in two runs.


1.7 Bias and trim DAC
---------------------

.. list-table:: Table 7. Bias and trim DAC
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The unit chain that picks codes ran about 2 ps faster than the real chains (design review L1).
     - The chain carried a tap on fb but none on the unit output, which every real unit carries.
     - Every unit output of the characterisation chain carries a des_tap. At tt 25 C code 29 the chain
       reads 124.49 ps against 124.28 ps on the serialiser and 124.29 ps on the deserialiser (trim
       bench).
   * - With the tapped chain the fast end missed at ss 0 C: code 63 gave 114.0 ps against 112 ps.
     - The trim range was centred too slow.
     - R1 of bias_core goes from 26.4 to 23.2 kohm. Code 63 then gives 107.1 ps at ss 0 C and code 0
       gives 144.2 ps at ff 105 C (trim bench).
   * - The bias operating point failed at 5 of 64 codes at tt 0 C and 2 at tt 25 C.
     - Nodes reached only through off devices (the middle nodes of off DAC stacks) float.
     - The simulator's node shunt is 1 Gohm instead of 10 Gohm in every bench (0.7 nA a node). All 64
       codes converge, and vrefn moves by under 15 uV. The power-up fallback is gone.
   * - Under the load of the whole slice the receive references were still 23 to 29 % of a code step
       off after 16 word clocks (tt 25 C, code 31 to 32).
     - About 1.75 kohm of output resistance into 8.5 pF of reference load and decoupling.
     - The DAC's output copies are four times wider. The residual after 16 clocks is 0.2 to 9.4 % of
       a step over the nine trim conditions.
   * - Runs started from given node voltages knocked vrefn from 0.344 to 0.437 V, and the deserialiser
       read 135.3 ps.
     - Under uic the internal nodes of the devices start at 0.
     - The slice load's devices sit on vss, and the real-chain runs start from an operating point with
       the bias clamped.
   * - The operating point of the real chains failed at some conditions (receive die at tt 25 C,
       transmit die at ss 0 and 25 C).
     - Latches and long chains have more than one solution.
     - The guess comes from a short run from zero.
   * - At ss 0 and 25 C the chosen code moved from 45 to 46 once a fourth anchor was added.
     - A map from three anchors is off by up to 0.18 ps.
     - The code is chosen again until it is an anchor itself. Against 64 transients at tt 25 C the
       map agrees within 0.014 ps a code.

1.8 Replica ring and clock lane
-------------------------------

.. list-table:: Table 8. Replica ring and clock lane
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ring drew 40 uA with ring_en low.
     - Every starved stage conducts through its one-fin bleeders from the references.
     - The ring's references were switched through 32-fin gates and clamped, and boost is on while the
       ring is disabled. Off current was 29 to 45 nA at 25 C and 160 to 262 nA at 105 C. The switches
       were later removed to meet the ring residual (Table 12), and a disabled ring again draws
       51 uA at tt 25 C (clock bench), about 0.7 fJ a payload bit for both rings. Gating the
       bleeders inside the unit would cut it, and is not yet built.
   * - After ring_en rose, the first wave front ran at 150 ps a unit, and the unit delay took about
       9 ns to come within 0.3 ps (tt, an earlier 8-fin switch).
     - The ring's gate charge comes out of the bias block's 1 pF decoupling, a dip of about 5 mV.
     - The logic settles for 16 word clocks before every count. The clock bench starts its timed run
       enabled from the disabled ring's own node state.
   * - The timed run drifted from 133 to 128 ps over 6 ns.
     - The tail nodes were started at their boost-on values.
     - The tails are left to the operating point, and the wave fronts are steady from the first.
   * - The operating point failed with KLU at ss 0 C and with both solvers at ff 0 C.
     - Numerical.
     - A retry without KLU, then a start from zero. The off current at ff 0 C (558 nA) is therefore an
       upper bound.
   * - A 4 ps time step read the unit 0.25 ps slow.
     - Step size.
     - The ring runs at a 2 ps step, within 0.06 ps of 1 ps on the unit and 0.002 ps on the residual.

1.9 Logic
---------

.. list-table:: Table 9. Logic
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ring trim timed out and the transmit PRBS enable read X.
     - Icarus 13 evaluates an enum or struct-field comparison written inside a port connection wrongly.
     - Each such expression is a named wire with its own assign.
   * - A training case cost about 75 CPU s.
     - The model takes about 1.1 ms a lane a frame, and the lines carried frames through bias and both
       ring trims, where nothing reads them.
     - The lines stay idle until the sweep.
   * - The training cases cost 410 to 430 CPU s at every pairing in CI and the logic bench 490 to 510,
       about 90 CPU minutes of the whole run.
     - The model turned the channel step's 601 samples from a list into an array at every edge,
       interpolated each edge's step over the whole two-frame grid, and took one lane at a time:
       67 ms a word clock for 17 lanes (typical model, timed by hand).
     - The step is held as its rise over each 0.5 ps of the grid. Every edge becomes two impulses on the
       grid, split by its place between them, and one FFT convolution a batch gives the pad waveform of
       every lane of a word clock, or of every frame of the bench pattern on every lane. A word clock
       costs 6.3 ms on a quiet machine and 7 to 8.5 ms with the cores busy. Against the interpolation
       edge by edge, windows moved by under 1e-24 s, margins not at all and the error-rate estimate by
       2e-12 decades (typical model, 17 lanes at three codes). The logic bench fell from 436 to 133
       CPU s (by hand, machine half loaded), and the training bench at tt took 245 CPU s by hand
       against 537 in the last whole CI run. The random draws now come a word clock at a time for every
       lane, so the weak lane case trains in 3444 word clocks instead of 3427.
   * - The minimum common window of 3 codes kept a weak lane with 30 ps of skew.
     - With the model that lane leaves a window of 5 codes, so keeping it was right, and the case did not
       test the rule.
     - The minimum is 4 codes (a code moves D7's sampling point by about 10 ps, so 4 codes hold about
       0.3 UI), and the weak lane's skew is sized from the model to leave one code of common window.
   * - The receive ring cannot be counted at its ring code while data flows.
     - The ring shares its die's DAC.
     - The receive ring is counted once at the operating code on entering mission mode, and later
       counts hold that reference.
   * - At 10 GBd the clean training failed on the model (calibration failure, no passing code).
     - The cocotb bench ran both word clocks at 1250 ps whatever the unit interval, so the rings were
       trimmed to 125 ps units against 100 ps frames.
     - The bench's word clock is ten unit intervals of the corner the model was fitted at.
   * - The DAC weight fault reran the trim bench at nine conditions, about 40 CPU minutes.
     - A fault reruns its row at every corner of the row.
     - A row of its own, dac_monotonic, runs the DAC sweep alone at tt (about 60 CPU s), and the fault
       aims at it. The trim rows still judge every condition.
   * - In the first sampling phase search (a code every 20 clocks, counted 20 clocks after its
       command), the last two words counted for a code were already sent at the next code.
     - A code's first frame reaches the checkers 14 clocks after its command (eight sideband stages,
       the transmit register, the launch, the strobe and the retimer), seen in a probe of the typical
       model with every lane moved 40 ps early.
     - A code every 24 clocks, counted from 18 clocks after its command, which leaves three words of
       guard before the count and four after. The search takes 433 clocks and training 3860 in the
       clean case (logic bench at 44fb0f5).
   * - The weak lane case at a high ring code found no skew that leaves the weak lane passing at the
       top code alone.
     - Near code 63 the weak lane's window closes from three codes (61 to 63) to none within 4 ps of
       skew, finer than the 5 ps steps (typical model, ring code 58).
     - The skew is refined in 1 ps steps where the window closes, and two codes may be left at that
       end because it cannot grow. The case trains with lane 9 repaired (logic bench at 44fb0f5). With
       the sweep's clamped codes put back, by hand, the window is taken at code 63 alone, counted four
       times, and lane 9 is kept.
   * - At tt the same case found no skew again (training bench at tt, commit 44fb0f5).
     - There the other lanes pass codes 53 to 62 and fail at 63, so no common window reaches the top
       code.
     - The weak lane must pass at code 63 itself, and one common code below it is the aim where the
       others fail at the top. The skew is then 72 ps, and the case trains with lane 9 repaired (run
       by hand in Icarus on the parameters of that run).
   * - The receive-die reset case passed with the retrim abort and the search abort both taken out.
     - The trim phase ends when the receive ring's own search ends, so its length showed nothing of the
       transmit report.
     - The case checks that exactly one transmit report arrives in the new trim and that it comes at
       least 2688 clocks (a whole search) into it. It came 2705 clocks in (logic bench at 44fb0f5).
       With both aborts taken out, by hand, the report of the old retrim came 355 clocks in and the
       case fails.
   * - With a stuck lane or a stuck spare strobing every 1.2 ns, and the read started by any lane,
       training timed out in align (both cases run by hand in Icarus on the typical model).
     - The failed lane's strobes during the idle lines start the read pointer before the marker.
     - Only lanes in use start the read. Both cases train, the stuck lane repaired and the stuck spare
       reported in ALERTS.
   * - The 16 sampling phase codes span 37.5 ps and the model's window is about 90 ps wide, so in the
       clean case every code passes and the search keeps code 8. It did so at all five pairings
       (training bench, tt and ff at 0596002, ss and tx_ff_rx_ss at bda40a3, tx_ss_rx_ff at 865ccd2,
       the same logic and cases).
     - The search can find only an edge that lies within the codes' reach. At the trained codes of
       those runs the worst lane's early and late room at code 8 is 46.7 and 40.8 ps (tt), 40.1 and
       48.0 (ff), 37.5 and 49.5 (ss), 37.8 and 47.2 (tx_ff_rx_ss) and 35.2 and 47.3 (tx_ss_rx_ff),
       so the balanced code would be 9.2, 6.4, 5.6, 6.1 and 5.6, while the nearest edge lies 15 ps or
       more beyond code 0 or 15 (training bench figures and the models of those runs).
     - Open. The search centres the window when an edge lies within reach. In the phase_edge case
       every lane is moved 40.4 ps early once the receive code is chosen, so that codes 0 to 6 pass in
       the model. The logic found codes 0 to 5 passing and chose code 3 (logic bench at 44fb0f5). A
       centre beyond reach needs the edge found at a receive code off the centre, or a wider phase
       range.

1.10 Lane bench
---------------

.. list-table:: Table 10. Lane bench
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A lane cost 3.7 CPU s a UI on a quiet machine (design review L4).
     - A 4 ns warm-up, a separate latency run, a 1 ps step at reltol 1e-4.
     - One run from the bias state with the references held through 10 ohm until reset ends, the
       neighbours' latency measured at the first pilot in the same run, a 2 ps step and reltol 1e-3.
       Against 1 ps and 1e-4 the same tt lane moved its eye by 0.4 mV, its latency by 0.7 ps and its
       unit delay by 0.06 ps, for 0.44 of the CPU. The lane run now costs 1.6 to 2.6 CPU s a UI on a
       loaded machine, still over the plan's 1.5.
   * - The lane still cost 1.68 to 2.10 CPU s a UI in CI, and characterisation about 70 CPU s a bench.
     - About 90 % of the lane's CPU is device evaluation at 3.3 Newton iterations a time point, so
       only the number of points moves CPU a UI.
     - A tail of 0.75 frame, lighter unit chains and fronts, one bias operating point a code pair.
       A 2.5 ps lane step with vntol 1e-4 and abstol 1e-10 saved 19 % of the iterations and moved
       every figure at tt and ss under 1 ps and 5 mV, but stopped with "timestep too small" in the
       receive DAC at ff, and a STOP run at 2 ps and reltol 1e-3 stopped the same way at ff 0 C and,
       ending at its frame, missed the strobe on a fast receive die at 0 C. Both went back to the
       settings that ran at every pairing. Dropping the spare 19th frame was refused because frame
       18 sets the worst window at tt (sample offset -13.98 to -16.24 ps). A 3 ps step moved fronts
       by 2.4 ps and the fronts' run at 2 ps and reltol 1e-3 moved the driver's fall by 1.9 ps at ss,
       so neither was taken. The lane stays over 1.5 CPU s a UI.
   * - A 2.5 ps lane step stopped at ff (19.2 ns) and at tx_ss_rx_ff (4.3 ns), with the default
       tolerances.
     - On a fast receive die at 0 C the strobe falls by 0.5 V in about 2 ps, inside one step. At the
       next point the strobe jumped to tens of volts, a device's internal node went singular, and the
       run ended with "timestep too small" in the receive bias block, the same stop that was taken for
       the receive DAC's before. itl4 40 stopped at the same point, and trtol 1 stopped at the next
       strobe. chgtol 1e-16 ran at both points within every bound but cost 31 to 46 % more CPU.
     - The lane steps by 2.25 ps, which ran at all six points of CI with 0 errors in 128 bits and
       moved every timing figure by at most 0.47 ps (skew at ss) and the eye by at most 0.93 mV, for
       9.4 % fewer time points. The strobe's fall is taken in one step at 2 ps as at 2.25 ps, so the
       step length holds by where its points fall; extra time points at the strobe's fall would cure
       it and need a change of the deck.
   * - A whole-lane operating point ran 3.7 minutes and ended in NaN.
     - Too many OSDI devices under KLU, with the channel ladder.
     - The run starts from the bias state instead.
   * - The transmit chain, released from zeros, flushed pulses onto the line for about 1.4 ns.
     - Start from zero.
     - The first word-clock edge comes at 1.5 ns, and reset and the reference hold cover the flush.
   * - The receive unit drifted from 128.2 to 126.2 ps over the run (design review L9).
     - Frames were counted from the start, before the references settled.
     - Frames are counted from the first frame whose previous frame moved every reference by under
       0.5 mV. Every run settled by frame 2, with 0.24 to 0.27 mV of drift over the counted frames.
   * - At ss the victim's pilot latency varied by up to 14 ps from frame to frame.
     - Data-dependent transmit timing, not yet explained.
     - The neighbours' skew is bounded at a quarter UI and printed.
   * - sample_offset read the latch nodes, where no bit is sampled (design review T4).
     - The flops sample the taps' outputs on their own clock (clki), which lags cap by 14.6 ps. A tap
       lags its node by 15.8 ps for a rising node and 19.1 ps for a falling one, but tap 0 hangs on
       the receiver's output and lags by only 6.9 ps.
     - sample_offset reads each flop's d pin against its clki, and the lane prints each bit's offset
       and their least-squares tilt. The lane at tt on codes 34 and 34 (commit 5ce4dc1, 128 bits) read
       -6.2 to -14.9 ps at the flops against -14.2 ps at the latch nodes. The review's -20.7 to
       -29.4 ps was not reproduced by this measure.
   * - The window of D6, on node 1, sat 7.4 ps late in the measure, which put D6 3.7 ps early.
     - A frozen bit's trailing front was placed at its crossing of the node before plus the frame's
       mean unit (124.2 ps), but unit 0 carries data in 116.8 ps at tt.
     - Each unit takes its own median delay for data fronts of each direction in the run. The same
       tt run then read -6.2 to -11.4 ps at the flops, with a tilt of -0.13 ps a bit and a mean of
       -9.0 ps.

1.11 Link model and its fit
---------------------------

.. list-table:: Table 11. Link model
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The fronts run's operating point failed at ss.
     - The bias blocks and the load unit.
     - It restarts from zero with 500 ps of settling.
   * - The receive-pad step began above 0.5 at ss.
     - The open far end crosses before the loaded near end.
     - The step starts 100 ps before the transmit pad's crossing.
   * - Crosstalk moved from -2.3 to -0.4 ps a neighbour edge.
     - The neighbours were 30 ps early.
     - They are aligned at the transmit pad by process, and the alignment error is printed.
   * - ring_out_of_reach failed at tx_ff_rx_ss.
     - A unit run from power-up read about 4 ps slow and doubled the fitted slope.
     - Such runs are left out of the fit, and a slope more than 30 % from the typical one is refused.
   * - The first STOP tap fault crashed the bench.
     - tap7 has the opposite polarity, so STOP fired at rest.
     - The planted fault takes node 7 itself, and the unit is timed over nodes 0 to 6.
   * - The STOP tap fault reran the training bench at the five pairings, 16.7 CPU minutes of the CI
       run at 92cfbeb, and held its last ten minutes at two jobs or fewer.
     - A fault reruns its row at every corner of the row, and training_cases has five.
     - A row of its own, stop_position, holds the model's STOP position (training.stop_units) at tt
       within 8.25 to 8.75 units, and the fault aims at it. training_cases still judges every
       pairing. With the patch applied to a copy of commit 8ceebdc, the training bench at tt read
       7.43 units (and 6 of 10 cases failed) in 188 CPU s. Unpatched it read 8.49 in 192 CPU s.
   * - With the capture clock from stopb, the STOP run refused every lane ("capture came before the
       pilot").
     - The measure required capture after STOP.
     - Capture may come up to a unit ahead of STOP, and the STOP-to-sample offset is signed.
   * - Characterisation cost 95 to 140 CPU s in every lane and training run, about 30 CPU minutes of CI
       over 16 runs.
     - The STOP run went on to 2.05 ns with the transmit bias block in it, the fronts run carried both
       bias blocks and 200 ps before the first front, and the first unit run was spaced for 160 ps units.
     - The STOP run stops at the first full strobe after reset (the 200 ps tail stays as its limit)
       without the transmit bias block, the fronts run holds its load unit's references on sources
       and starts at 100 ps, and the first unit run is spaced for 120 ps units, run again at 160 ps
       if it fails. Paired training runs at the five pairings: 78 to 123 CPU s before, 65 to 84
       after; fitted figures moved by at most 0.0031 ps, stop_units by 1e-5, codes and cases
       unchanged. Tried and dropped: a fixed 1.5 ps STOP step ("timestep too small" in the receive
       bias loop at ff), a 0.15 ns reset with tighter vntol and abstol (stop_units moved 0.044 at tt
       and 0.096 at ff, because the STOP figures depend on how the references recover from the
       start), and a 3 ps step cap under truncation-error control (trtol 1 moved stop_to_sample by
       0.12 ps, trtol 0.25 to 0.5 held it within 0.06 ps but trtol 0.35 stopped in the start-up at
       tt, so the setting is not robust).
   * - The receive and launch runs added to the characterisation must not add CPU to every lane and
       training run.
     - The receive run replaced the STOP run (55.5 CPU s at tt at commit 5ce4dc1), and the launch
       run is new.
     - The receive run starts from the operating point and ends at the flops' clock, at the lane's
       step (33 to 52 CPU s), and the launch run drives the line (14 to 37 CPU s). The whole
       characterisation took 65 to 122 CPU s against 75 to 90 before (lane and training benches at
       commit 556809f, every core busy, where the same run's CPU moved by a third with the load). Tried and dropped: a launch run at a 3 ps step (11 to 15 CPU s)
       moved the slope of the slots' line by 0.065 ps a slot at tt and 0.08 at tx_ss_rx_ff and the
       precharge front by 0.5 to 0.8 ps, a receive run of two frames cost 2.7 times as much, and a
       launch run into a lumped load (see the next row).
   * - With the line and the far pad as one capacitor, the model missed the lane's tilt at ss by 0.59
       ps a bit and its mean offset by 4.2 ps (codes 44 and 44, lane at commit 3c6016e, 128 bits).
     - A lumped load moved no front by more than 0.3 ps against the line at tt, but the weak driver of
       a slow transmit die sees the line's impedance first. At ss it turned the driver's fall less
       rise from -6.7 to +2.1 ps and the shift after a one-UI run from -11.4 to -7.0 ps.
     - The launch run drives the line with its neighbours at rest, for about 50 % more CPU in that
       run. At ss on codes 44 and 44 the model then gave a tilt of 0.03 ps a bit and a mean of
       +7.3 ps against the lane's 0.08 and +8.1, and at tx_ss_rx_ff on 44 and 22 gave 0.70 and +1.4
       against 0.69 and +1.8.
   * - The training bench stopped in the launch run ("unknown subckt" of ser_en_gate).
     - The bench's cells were those the characterisation needed before, without the serialiser's.
     - The training bench netlists the serialiser's leaf cells as the lane bench does.
   * - With STOP planted one unit early (fault stop-tap-early), the receive run stopped, because
       node 7 saw only the pilot before STOP.
     - Each tap's delay was the mean of both directions at its own node.
     - A tap of nodes 1 to 7 whose node saw one direction takes the other from the rest of them,
       which are alike, and every front timed crosses its node before an early STOP. The planted
       fault now reaches the model as a STOP 7.38 units from node 0, and the training bench fails
       6 of its 10 cases at tt (commit 6fddbc6).
   * - At X3 (ss, 105 C, every passive at 0.8) the lane bench stopped in the characterisation's
       fronts run: "pad_tx edge 4: 3 crossings between 1465 and 1710 ps, expected one rising"
       (commit e1e9123).
     - The 40 ohm driver at ss and 105 C matches the line's impedance with the passives at 0.8, so
       the transmit pad rests within 10 mV of half the swing from 1570 to 1590 ps, until the far
       end's reflection returns. At edge 4 both neighbours switch the other way, and their coupling
       crossed that plateau back. The pads' crossings at the crosstalk edges were never used.
     - The pads are timed at the two isolated edges alone, where the driver and receiver delays and
       the channel step are taken, and the crosstalk edges keep their source and receiver output
       timing. The lane at X3 then ran (schematic, commit 772ca5c, 128 bits, 0 errors, offset +6.0 ps, tilt
       +0.09 ps a bit). The other pairings' figures are unchanged, since their pads cross once.
   * - The receive code was trained on a model whose receive timing was not the lane's (design
       review T1).
     - Every receive unit was the five-unit chain's lone-front delay, and unit 0 behind the
       receiver, the pilot's and data's own speeds in the real chain, the taps and the launch of data
       against the pilot were missing. At tt, code 34, the lane's pilot runs 124.85 ps a unit from
       node 1 to 7 and 119.5 ps through unit 0, and one-UI data 124.69 and 116.8 ps, against the
       chain's 125.05 ps.
     - The STOP run became a receive run: the receive die from its pad, one frame of one-UI bits,
       timing the pilot and train units, unit 0 for each, STOP, the flops' clock and every tap. A
       launch run times a frame of the transmit die at its pad. The model takes the pilot's and the
       train's units as ratios to the characterised unit, unit 0 as an offset for each, and samples
       each bit at its flop. At tt (lane at 34 and 33, commit 428b2a4, 128 bits) the model of commit
       556809f puts the mean offset at -2.8 ps against the lane's -1.9 ps and the tilt at 0.90
       against 1.15 ps a bit. At tx_ss_rx_ff (44 and 22) it gives +1.4 against +1.8 ps and 0.70
       against 0.69 ps a bit.
   * - The first receive runs ran every unit 8 ps slow (133 ps at tt).
     - Started from zeros and released 0.4 ns later, as the STOP run was, the references were still
       5.8 mV off the bias state through the frame.
     - The run starts from the die's operating point in reset. Where that point fails, it starts
       from zeros with the references and reset held for 1.2 ns.
   * - From the operating point the pilot reached STOP 0.017 units (2.2 ps) later than in the lane,
       and ran 1.5 ps faster through unit 0.
     - STOP's input stage leaves its node tp floating while the tap is high, and the operating point
       put it near 0 V where every frame of the lane leaves it charged. The lane releases its chain
       84 ps before each pilot reaches node 0, and unit 0 runs faster after a longer rest.
     - tp starts at the supply, and the pilot leaves 100 ps after reset falls, which releases the
       chain 84 ps ahead of it at tt. A second frame matched as well but cost 2.7 times the CPU.
   * - A launch run of one-UI bits put every data front 1.7 ps (tt) to 4.4 ps (tx_ss_rx_ff) early
       against the lane's PRBS7 fronts at node 0.
     - An edge that ends a one-UI run reaches the transmit pad early, by 1.1 ps at tt and 6.5 to
       11.4 ps on a slow transmit die, and with one-UI bits alone every data front carries that
       shift.
     - The launch word holds runs of one and two UI, and the fit takes the shift as its own term,
       which the model applies to every edge that ends a one-UI run. The line through the data
       fronts gives each slot's offset, and the difference of fall and rise moves the driver's
       delays apart about their mean.
   * - D7's window at tap 0 is narrower in the lane than in the model (49.7 against 59.6 ps on the
       late side at tt), which puts D7 5.4 ps late at tt and 9.4 ps late at tx_ss_rx_ff.
     - The precharge front reaches node 0 3.1 ps earlier on average than the model places it at tt,
       with 8.2 ps of spread over the pattern against 2.6 ps in the model. A next load during the
       frame's tail in the launch run moved it by only 0.2 ps.
     - Open. The least-squares tilt takes D7 with the other bits, so this front alone moves the
       lane's tilt about 0.4 ps a bit above the model's at tt.
   * - sample_tilt missed at tt (+1.15 ps a bit, codes 34 and 33) and at tx_ss_rx_ff (+0.69 ps a bit,
       codes 44 and 22), lane at commit 428b2a4, and at ss (-0.95, codes 44 and 45) and ff (+0.85,
       codes 23 and 22), lane at commit 556809f, 128 bits each, 0 errors. tx_ff_rx_ss met it (+0.39,
       codes 23 and 44, commit 3c6016e).
     - The receive sweep takes the centre of the codes that pass, which follows the common offset
       rather than the tilt, and one receive code moves the tilt by 1.2 to 1.3 ps a bit, more than
       the row's width. At tt the model gives -0.33 ps a bit at code 34 and 0.90 at code 33.
     - Attempt 1: the model fitted to the lane's receive timing (this build). The lane bench was
       then run by hand at commit 428b2a4 on the neighbouring receive code (128 bits each, 0 errors):
       tt on 34 and 34 gave a tilt of -0.13 ps a bit and a mean offset of -9.0 ps (worst -11.4 ps,
       D6), and tx_ss_rx_ff on 44 and 23 gave -0.47 ps a bit and -4.7 ps (worst -10.7 ps, D6). The
       model of commit 556809f gives -0.33 and -0.58 ps a bit there, so over these four points it
       reads the lane's tilt 0.25 ps a bit low at most, mostly through D7. The row is met where the
       code is chosen for the tilt, and the fine phase must then take out the mean offset (about
       +9 ps at tt and +5 ps at tx_ss_rx_ff, later sampling), which also brings sample_offset inside
       8 ps at both.
   * - After the logic kept the ring code and centred the phase, sample_offset missed at ff (-10.3 ps,
       D6) with the lane's mean offset at -8.2 ps against the model's -0.5 ps and its tilt at -0.29
       against +0.64 ps a bit (codes 21, 21 and phase 4). tx_ss_rx_ff (46, 21, 11) read -6.4 against
       -3.2 ps and tx_ff_rx_ss (21, 46, 2) -4.2 against +0.2 ps (lanes at commit e1e9123, 128 bits
       each, 0 errors at ff).
     - Read frame by frame against the model for the same pattern (the ff lane's own waveforms, by
       hand), STOP followed the pilot at node 0 by 1046.6 ps in the lane against 1055.0 ps in the
       model, and every data front reached node 0 about 2.6 ps later against the pilot. Where the
       receive die's operating point fails (at every pairing but tt in these runs), the receive run
       started from zeros held for 1.2 ns, and at ff its units then ran about 1 ps slow (pilot 125.47
       against 124.47 ps in the lane). Held for 2.4 ns the pilot unit read 124.62 ps and STOP came
       1047.9 ps after the pilot, and a 4.8 ns hold moved neither by more than 0.1 ps (receive deck of
       the ff run by hand, 35 and 39 CPU s). At the transmit pad the lane's data fronts followed the
       word-clock edge within 1 ps of the launch run, but its pilot at code 4 left 17.1 ps ahead of
       the launch run's at code 8, where the phase bench gives 13.7 ps. The serialiser itself, started
       from its operating point, put codes 0, 4 and 15 at -28.4, -15.2 and +25.7 ps against -26.6,
       -13.7 and +24.3 ps in the phase bench (by hand at ff), because the bench's precharge units see
       a pilot input held at the rail.
     - The held receive run waits 2.4 ns, and two short runs of the transmit die launch the pilot at
       codes 0 and 15 and end at it (21 CPU s of the 140 CPU s of characterisation in the training
       bench at ff). Each side of the phase bench's offsets is scaled so that its end code lands where
       the serialiser's does. The training bench at ff then passed its 19 cases and trained codes 21,
       21 and 6 (539 CPU s, commit cb923cb). Lanes at commit cb923cb (128 bits each, 0 errors) on the
       codes that the logic then trained gave these means against the model's, tilts against the
       model's, and sample_offset: ff (21, 21, 6) -0.9 against +1.6 ps, -0.38 against -0.18 ps a bit
       and +4.5 ps (D0, 541 CPU s in the transistor run), tx_ss_rx_ff (46, 21, 15) +2.1 against +0.1
       ps, -0.33 against -0.17 ps a bit and +6.6 ps (D0, 498 CPU s), tx_ff_rx_ss (21, 46, 3) -0.6
       against +0.3 ps, +0.00 against -0.09 ps a bit and +3.4 ps (D0, 585 CPU s), tt (34, 34, 8) -0.7
       against -0.5 ps, -0.19 against -0.25 ps a bit and +3.3 ps (D0, 526 CPU s), ss (46, 46, 10) +1.4
       against -1.4 ps, +0.16 against -0.13 ps a bit and +6.8 ps (D7, 538 CPU s), and tt at 10 GBd
       (58, 58, 11) +1.6 against +1.0 ps, +0.02 against +0.00 ps a bit and +4.7 ps (D7, 477 CPU s).
       sample_offset and sample_tilt were then met at every lane point, and every other row of these
       lanes was met too. At tx_ss_rx_ff the search found neither window edge within the phase range
       at the receive codes four either side, and took the last code (15). Most of what remains at ff
       is the pilot, which leaves 2.5 to 2.9 ps earlier against code 8 in the lane than in the
       characterisation (codes 4 and 6). Four-frame runs of the transmit die by hand at ff put 0.5 ps
       of it in the start from the operating point (code 4 against code 8 read -15.6 ps from the
       second frame on), and 0.7 ps in the references, which the launch and pilot runs hold on
       sources. With the bias block in place the pilot came 1.5 ps and the data fronts 0.9 ps earlier
       at codes 4 and 8.
   * - The training bench at tx_ss_rx_ff failed weak_lane_high_code ("no skew leaves the weak lane
       passing at the top code alone", commit cfd00b9), which passed at commit e1e9123.
     - The case sets its weak lane's skew from the model's receive sweep at the top receive codes, and
       the refit (receive units held 2.4 ns, phase ends from the serialiser) moves the model's window
       there. With the receive ring drifted to code 58 the other lanes pass at codes 53 to 61 and
       fail at 62 and 63 on that model (the case's set-up run in Python on the training bench's
       parameter file), so no weak lane can pass at the top code while it narrows the window.
     - The receive ring is drifted to code 60, where the other lanes' window reaches the sweep's top
       code on the models of all five pairings and the typical one. The case then passed alone in
       Icarus on the model of each of the five training benches' parameter files (commit 2e3f801) and on the
       typical model, in 3792 to 3844 word clocks.
   * - The training bench at tx_ff_rx_ss failed phase_edge at commits e1e9123 (code 1 against an
       unmoved centre of 2) and cfd00b9 (code 2 against 3), where the case asks for at least two codes
       below the centre.
     - At this pairing the unmoved centre sits two or three codes above code 0, so after the 10 ps
       move the window's early edge at the fast receive code lies below code 0, and the search reads
       code 0 there (phase_fast_edge 0 in both runs).
     - The case moves the data toward the middle of the range (section 1.14, Table 16).

1.12 Ring trim and supply
-------------------------

.. list-table:: Table 12. Ring trim and supply
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The real chains ran 0.31 to 0.58 ps off the characterised unit delay at tt 105 C and at ss
       (design review L1).
     - The characterisation ran lone fronts, but data sends a front through each unit every UI, and
       such a train runs 0.2 to 0.3 % faster.
     - The characterised unit delay is that of a one-UI train at each die's nearest code, and the
       map is scaled by that ratio. chain_match is 0.07 to 0.29 ps at the nine conditions.
   * - A count target of 509 left 0.94 ps of ring residual at tt 25 C.
     - 7.76 ps is the residual against the ring's own units. Against the data's unit delay it is
       16.6 ps.
     - The target register resets to 505.
   * - The ring residual is 0.31 to 0.35 ps at ss 0 C, ff 25 C and ff 105 C against 0.3 ps.
     - The loop residual spans 13.9 to 20.5 ps. Most of the spread comes from the ring's units
       running 0.3 to 0.7 % slower than the chains, through ring_refs' 32-fin switches at about 0.3 V
       of gate drive. Widening them four times halved the error in a run by hand.
     - Attempt 1, by hand: the switches four times wider halved the error at ss 0 C. Attempt 2: the
       ring's starving gates take the die's references directly, as the chains' do, ring_refs is
       removed and ring_en alone stops the ring through unit 0's mux. The units then run within
       0.04 % of the chains, but target 505 aims at a 17.3 ps residual against 10.6 to 11.2 ps left,
       so ring_residual read 0.693 ps at ff 105 C and 0.640 ps at ss 0 C (trim bench). Attempt 3:
       the same ring with target 508 (9.84 ps aimed). ring_residual is 0.018 to 0.245 ps at the nine
       conditions (trim bench by hand, every trim row met). Targets 505 to 507 fail at one end of the
       range (507 gives 0.307 ps at ff 0 C).
   * - The trimmed unit moved 5.76 % at ss 0 C and 3.73 % at ss 105 C for a 5 % supply step.
     - At fixed references the units alone move 3.4 % at -5 %, and each DAC mirror loses current with
       its drain voltage, 5.2 mV of gate drive. The subthreshold branch was weak when cold, and the
       follower MN2 had 52 mV of drain-source voltage at 0.632 V.
     - Attempt 1: a supply term (VDD - VGS)/Rsupply from a dense diode is taken out of the DAC's
       input, MN1 32 fins and the core's PMOS three times wider (1.34 and 1.25 %). Its single-fin
       devices carried 60 % of the current, so attempt 2 stacks the diode and its copy four high with
       Rsupply 19 kohm and R1 10 kohm: 1.53 % at ss 0 C and 1.37 % at ss 105 C (supply bench), every
       trim row met at nine conditions.
   * - With ss and every resistor at 0.8 the slowest code reached 137.6 ps, and with ff and every
       resistor at 1.2 the fastest reached 125.5 ps at 0 C and 138.2 ps at 105 C (sweep bench at the
       crossed corners, outside CI). At the second crossing the supply step was 11.0 %.
     - The DAC's input is the difference of the core's VGS/R1 term and its supply term, at a
       resistor ratio of 1.9, so every shift of either term is magnified. ff at 105 C moved its
       fastest code from 88.6 to 138.2 ps between resistors at 0.8 and 1.2, a ratio of 1.56 where
       1/R gives 1.25.
     - Attempt 1: a wider DAC span (R1 10.3 kohm, Rsupply 19.6 kohm) reached only 123.6 ps at ff
       105 C with resistors at 1.2, and its worst step grew to 1.89 ps. Attempt 2: a weaker supply
       term (Rsupply 29.4 kohm, R1 10.9 kohm) with that span left the slowest code at 136.6 ps with
       resistors at 0.8. Attempt 3: the DAC as built, R1 11.4 kohm and Rsupply 30.7 kohm (a ratio of
       2.7) reached 112 and 138 ps at the nine trim conditions and both crossings, every trim row
       met, but the supply step at ss 0 C rose from 1.53 to 2.88 % against 3 %, it was 4.49 % at ff
       105 C with resistors at 1.2, and chain_match read 0.33 ps at ss 0 C with resistors at 0.8
       (sweep, trim and supply benches). It was found at the end of a session without lane runs and
       is not built. Attempt 4, built: the resistor subtraction is replaced by supply steering on a
       tail copy of the core's current (section 1.13). The sweep gives 89.7 and 145.8 ps with ss and
       passives at 0.8, 106.0 and 201.1 ps at ff 0 C and 98.3 and 178.8 ps at ff 105 C with passives
       at 1.2, and the supply step at ff 0 C with passives at 1.2 is 1.83 % (sweep and supply benches,
       commit fe8a291).
   * - The trim bench stopped in the serialiser's operating point at ss 0 C.
     - The transmit guess at 1.6 ns caught the last front of the start-up wave.
     - The guess is taken at 2.4 ns, and the whole-die operating points get up to 1000 Newton steps.

1.13 Bias against process and passive spread
--------------------------------------------

The bias was sized with hand decks outside the benches on the cells of commit 5ce4dc1: operating
points of the bias block at each corner and resistor scale, and five-unit chains whose DAC input
was held by a current source (at the corner supply and at 0.95 and 1.05 of it). Delay against the
summed gate drive then gives each code's unit delay, as the sweep bench does. These decks gave the
sweep bench's X3 and X4 figures within 0.1 ps and its supply step at ss 0 C within 0.02 %, and they
agree with the runs of Table 14 within 0.1 ps and 0.03 %. Two figures set the design.

* At each condition the 64 codes span 112 to 138 ps only while the DAC's input lies in a window 2.1
  to 2.3 times wide (6.75 to 15.25 uA at ff 105 C, 11.73 to 25.73 uA at ss 0 C). The resistor spread
  alone moves a current set by one resistor 1.5 times, so the process and temperature must be
  followed within about 15 %.
* For each 1 % of supply, with the chain's supply moved too, the DAC's input must fall by 1.86 % at ss
  0 C, 1.90 % at ss 105 C, 1.49 % at tt 25 C, 1.32 % at ff 0 C and 1.17 % at ff 105 C.

.. list-table:: Table 13. Bias against process and passive spread
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With passives at 1.2 a fast die's fastest code gave 125.5 ps (0 C) and 138.2 ps (105 C), and
       the supply step was 11.0 % at 0 C.
     - The supply term's slope is 2/Rsupply, a conductance, so its share of the DAC's input grows
       as the current falls. At ff 105 C with resistors at 1.2 it left 4.30 uA of DAC input against a
       window of 6.75 to 15.25 uA, and the input moved 6.5 % for each 1 % of supply. The units need the
       reverse, the steepest slope at ss, where the current is largest.
     - The output is the core's current I1 less a share of a tail of 0.64 I1, steered by a pair of
       slvt devices (MN12, MN13) that compares 0.57 VDD, from a resistor divider, with VGS(MN1). The
       slope then scales with I1, and it is steepest at ss, where the pair is balanced, and flatter at
       ff and hot, where VGS(MN1) is low and MN12 takes most of the tail. R1 is 14 kohm.
   * - Sizing the subtraction alone could not hold ss and ff together. Its best balance (R1 12 kohm,
       Rsupply 36 kohm) left 3 % of current to spare at the range's ends and moved the input only
       0.96 % for each 1 % of supply at ss 0 C, which gives a supply step of about 3.2 % there.
     - A stronger slope (smaller Rsupply) pulls the ff current out of its window, as in the circuit
       of attempts 1 to 3 of Table 12.
     - Supply steering, as above.
   * - With MN13 equal to MN12 the DAC's input fell 1.31 times from ss 0 C to ss 105 C against the
       1.12 times that the windows ask for, so the range's ends met with 3 to 5 % to spare.
     - VGS(MN1) falls about 40 mV over the temperature range, and the pair amplifies it on top of the
       fall of VGS(MN1)/R1.
     - MN13 is four times MN12. The balance then sits about 45 mV (at 25 C) above VGS(MN1), an offset
       that grows with temperature and takes back part of the fall. The range's ends have 7 % of
       current to spare.
   * - The trim bench stopped at ff 105 C with passives at 1.2, in the start (uic) that gives the
       transmit die's guess: timestep too small at wclk.
     - The start takes steps of up to 20 ps, and at that operating point (code 36) a step failed.
       The bias block is not in that run.
     - A guess run that stops that way is run once more at 2 ps steps (commit 4ec4cc8). The run
       then completed, every trim row met.

Table 14 gives the runs of the circuit as built (commit fe8a291, the trim bench's retry from
4ec4cc8), on the schematic with one ngspice thread a run. X2 is ff at 105 C and 0.665 V on both
dies, X3 is ss at 105 C with every passive at 0.8, X4 and X5 are ff at 0 C and 105 C with every
passive at 1.2, and the other conditions take the locked corner's passives (1.2 at ss, 0.8 at ff).
Trim figures are the worse die's. CPU is the bench's own, with other work on every core.

.. list-table:: Table 14. Steering bias (schematic, commit fe8a291)
   :header-rows: 1
   :widths: 16 12 12 16 11 11 10 12

   * - Condition
     - Code
     - Error (ps)
     - Fastest, slowest (ps)
     - Step (ps)
     - Ring residual, chain match (ps)
     - Supply step
     - CPU (s), trim and supply
   * - tt 0 C
     - 33
     - 0.70
     - 95.0, 175.4
     - 1.43
     - 0.04, 0.12
     - not run
     - 180
   * - tt 25 C
     - 34
     - 0.39
     - 95.6, 174.7
     - 1.41
     - 0.01, 0.09
     - 1.12 %
     - 159, 132
   * - tt 105 C
     - 31
     - 0.28
     - 95.2, 168.0
     - 1.34
     - 0.12, 0.08
     - not run
     - 152
   * - ss 0 C
     - 42
     - 0.40
     - 104.2, 189.2
     - 1.37
     - 0.15, 0.302 (missed)
     - 1.41 %
     - 158, 172
   * - ss 25 C
     - 44
     - 0.63
     - 106.0, 190.4
     - 1.32
     - 0.16, 0.25
     - not run
     - 160
   * - ss 105 C
     - 46
     - 0.60
     - 108.9, 189.5
     - 1.24
     - 0.25, 0.18
     - 1.19 %
     - 179, 198
   * - ff 0 C
     - 20
     - 0.87
     - 84.1, 154.5
     - 1.44
     - 0.11, 0.25
     - 0.79 %
     - 176, 122
   * - ff 25 C
     - 19
     - 0.79
     - 83.9, 152.4
     - 1.45
     - 0.08, 0.24
     - not run
     - 205
   * - ff 105 C
     - 13
     - 0.58
     - 81.2, 142.8
     - 1.36
     - 0.06, 0.24
     - not run
     - 167
   * - X2
     - not run
     - not run
     - 83.6, 144.2 (sweep)
     - 1.33 (sweep)
     - not run
     - 0.50 %
     - 38 (sweep), 124
   * - X3
     - 17
     - 0.49
     - 89.7, 145.8
     - 1.25
     - 0.25, 0.22
     - 1.70 %
     - 146, 105
   * - X4
     - 46
     - 0.22
     - 106.0, 201.1
     - 1.41
     - 0.10, 0.22
     - 1.83 %
     - 183, 202
   * - X5
     - 36
     - 0.61
     - 98.3, 178.8
     - 1.41
     - 0.06, 0.22
     - 2.16 %
     - 183, 167

No code reversed between 112 and 138 ps at any condition. The DAC sweep alone gave the same reach,
and steps within 0.02 ps, at tt 25 C (33 CPU s), X3 (52 s), X4 (58 s) and X5 (51 s). After a one-code step the
references settle within 15.5 word clocks (ss 105 C), inside the logic's 16. At ss 0 C the receive
chain runs 0.302 ps slower than the characterised unit delay against a limit of 0.3 ps. The gap read
0.296 ps there with the earlier bias. It is about 0.24 % of the unit delay, the receive chain's own,
so chain_match stands on signoff/pending. Section 1.16 gives the cause.

Table 15 gives the lane on the same circuit (128 PRBS7 bits a run, both neighbours switching). The
training bench at tt took 3466 word clocks with none of its 10 cases failed (144 CPU s). The
characterisation's own bench, the clock, pulse, dac, serialiser, deserialiser, driver and receiver
benches, the lane at the skewed pairings and the training bench at other corners were not rerun
on this bias.

.. list-table:: Table 15. Lane on the steering bias (schematic, commit fe8a291)
   :header-rows: 1
   :widths: 20 12 12 12 16 14 14

   * - Condition
     - Errors
     - Eye (mV)
     - Codes
     - Sample offset (ps)
     - Energy (pJ a bit)
     - CPU (s)
   * - tt
     - 0
     - 659
     - 34, 34
     - -14.3
     - 0.153
     - 532
   * - tt, 10 GBd
     - 0
     - 629
     - 58, 57
     - +5.2
     - 0.157
     - 481
   * - ss
     - 0
     - 509
     - 46, 46
     - +9.5
     - 0.144
     - 524
   * - ff
     - 0
     - 709
     - 21, 20
     - -9.3
     - 0.159
     - 692
   * - X3
     - 0
     - 540
     - 17, 18
     - -9.2
     - 0.130
     - 672
   * - X4
     - 0
     - 692
     - 46, 45
     - -9.1
     - 0.181
     - 654

At X4 the codes no longer sit at 63, and the offset there moved from -20.0 to -9.1 ps. Every offset
still lies outside the design review's 8 ps (signoff/pending).

1.14 Fine phase delay
---------------------

The pilot can be delayed only by taking time from its own slot, because D0 still leaves on time. A
pilot much narrower than 100 ps at the receive pad shrinks further in every starved unit, until STOP
misses it or D0's front leaves the reach of the lane's timing measure. That bounds the late end of
the range, so code 8 was moved earlier until the lane at ff ran clean there, rather than placed at
the centre of the typical lane. Against the flops' own clock the lane at tt sampled every bit 20.7
to 29.4 ps early before this change (design review, finding T4, from the review's rerun of the lane
at tt on the schematic, 17 frames). The first design put code 8 17.4 ps later than the driver's own
select did at tt, which would have left that lane near code 11, but it lost the pilot at code 15 and
at ff broke the lane's timing measure at code 8 (Table 16). The built design puts every code about 9
ps earlier at tt, and its code 8 moved capture at the latch nodes about 8 ps later than before,
which leaves that lane near the late end of the range at the flops. The figures come from the
schematic. Runs by hand used the serialiser bench's deck cut to five frames of walking bits at tt,
or the lane bench's own code with the phase code set, 19 frames.

.. list-table:: Table 16. Fine phase delay
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Steps grew from 1.3 to 2.1 ps across the codes (sixteen copies of the delay driven by one
       edge, by hand at tt).
     - The ramp falls from the supply, and an nfet switch passes it only below the supply less a
       threshold, so a segment loaded only the last part of the swing.
     - Each segment is switched by a 1-fin pfet, driven from an inverted code bit.
   * - The step from code 7 to 8 was 3.05 ps against 2.67 ps for its neighbours (same deck).
     - The eight switches of phase3 coupled the ramp onto phaseb3, which a 1-fin inverter drove as
       stiffly as the single switch of phase0.
     - Each code inverter has as many fins as its bit has segments. Steps then ran 2.41 to 2.76 ps
       in order.
   * - Started from en_select, the pilot left 29.4 ps later than from the driver's select at code
       8, and at code 15 its pulse was 69 ps wide at sout and 64 ps at the pad (by hand at tt).
     - The starved ramp and the selb stage add about 22 ps at code 0.
     - The delay starts from en_boost, two gate delays earlier. Code 8 is 17.6 ps later than the
       driver's select and the pilot is 110 ps wide at sout (87 ps at code 15). D0's front at sout
       moved by 0.1 ps at code 8 and came 1.5 ps earlier at code 15, where it follows the pilot's
       front more closely through the precharge unit (by hand at tt, the circuit of commit ff51ce4).
   * - Steps run 1.57 to 2.25 ps at ss, 2.25 to 2.83 at tt and 3.03 to 3.51 at ff (training bench
       at each corner, commit 5067aea).
     - Only the nfet is starved. The unit is trimmed on both references, and at ss 105 C the
       starved nfet carries more current for the same unit delay than at ff 0 C.
     - The starving device is sized so that ss, with the smallest steps, still reaches 15 ps on
       both sides of code 8 (15.5 ps with 31 fins). With 32 fins ss reached 14.98 ps (training at
       ss, commit d03d472).
   * - The first design (commit 7ef4896) put the pilot 4.6 ps earlier than the driver's select at
       code 0, 17.4 ps later at code 8 and 38.4 ps later at code 15, 132, 110 and 87 ps wide at sout
       (serialiser bench at tt, 127 ps before). The lane at tt ran clean at code 8 (bench, 128
       bits, capture at the latch nodes 2.9 to 15.4 ps late) and at code 12 (by hand), with pilots
       111 to 113 and 98 to 100 ps wide at the receive pad, but at code 15 captured 17 of 19 frames
       at tt and at ff (pilots 88 to 91 and 53 to 58 ps). At ff and code 8 it had no bit errors in
       128, but the lane's timing measure found no front of D0 at node 7 within 50 ps of its place
       (pilot 101 ps), so the lane bench would stop there.
     - A pilot under about 0.8 UI shrinks in every starved unit (the precharge unit took a 77 ps
       pulse to 52 ps at ff and code 15), and the receive chain then loses it. The chain's select
       runs on gate delays and is fast at ff, while the ramp follows the unit, so each code lands
       about 11 ps later against the data at ff than at tt.
     - The input device sits on the ramp and the starving device on the rail, so the ramp starts
       from charge shared with the empty tail node, and 3-fin segments keep the step. Every code
       comes about 9 ps earlier at tt (sixteen-copy deck by hand). At ff and code 8 the lane then
       ran clean with 32 starving fins (commit d03d472) and with 31 as built (commit 5067aea): no
       bit errors in 128, pilots 109 to 111 and 107 to 109 ps, capture at the latch nodes up to
       17.9 and 19.8 ps late (lanes by hand, 801 and 750 CPU s). At tt and code 8 the built design
       ran clean with pilots of 120 to 121 ps, and capture at the latch nodes sat 5.7 ps late (D0)
       to 5.8 ps early (D7), against 14.2 ps early before (lane by hand, commit 5067aea, 606 CPU
       s). At tt and code 15 it also ran clean, with pilots of 98 to 100 ps and capture up to 30.0 ps
       late (lane by hand, 685 CPU s), and the lane bench at tx_ff_rx_ss and code 8 ran clean with
       pilots of 108 to 110 ps and capture up to 25.7 ps late (671 CPU s). The late codes at ff
       were not run again and remain the likeliest to lose the pilot.
   * - In the first design (commit 7ef4896) the bench put code 0 at -22.0 ps and code 15 at
       +21.0 ps from code 8, where the characterisation gave -21.3 and +19.7 ps (serialiser and
       training benches at tt).
     - In the characterisation each precharge unit's input is held at 0 by the rail. In the
       serialiser it is the pilot unit's output, which is starved once keep has ended, so a late
       release meets a softer node.
     - None yet, and not run again on the built design. The pilot unit's keep, below, would close
       most of it.
   * - In the first design the release bump on the pilot node grew with the code: 11.2 % of the
       supply at code 0 (worst node bit 5), 14.0 % at code 8 and 17.7 % at code 15 on the pilot
       node, against 11.1 % before (serialiser bench at tt, commit 7ef4896).
     - The precharge mux reconnects the pilot node to its own output, still at the supply, after the
       pilot unit's output stage has left keep, so a starved stage supplies that charge (design
       review L10).
     - None yet, and not run again on the built design. The node holds the pilot's 0, and the bump
       stayed under 0.13 V. The next step is a keep window for the pilot unit that ends about 20 ps
       after the precharge release, as the other units' keep ends after the chain's.
   * - sample_offset missed at ff (+12.0 ps), tx_ss_rx_ff (-9.9) and tx_ff_rx_ss (+22.3), and
       sample_tilt at the same three (-1.74, +1.13 and -2.28 ps a bit), phase code 8 everywhere
       (whole CI run at ca6caa5, 128 bits each).
     - The search stepped the phase codes at the sweep's centre, where the window is about 90 ps wide
       on the model against a phase range of about 40 ps, so every code passed and it kept code 8.
       The sweep's centre follows the mean offset, and one receive code moves the tilt by about 1.2
       ps a bit.
     - The ring code stays the operating code, which takes the tilt out, and the search finds the
       window's edges four receive codes either side by halving and sends their mean. Lanes at
       commit e1e9123 (schematic, 128 bits each, 0 errors) on codes tx, rx, phase: tt 34, 34, 9 gave +6.7 ps
       and -0.23 ps a bit, ss 46, 46, 10 gave +6.8 and +0.16, ff 21, 21, 4 gave -10.3 and -0.29,
       tx_ss_rx_ff 46, 21, 11 gave -10.6 and -0.17, and tx_ff_rx_ss 21, 46, 2 gave -6.3 and +0.04.
       sample_tilt is met at every pairing. The model's mean offset at the chosen codes matched the
       lane's within 0.3 ps at tt and ss, but sat 7.7, 3.2 and 4.4 ps later than the lane's at ff,
       tx_ss_rx_ff and tx_ff_rx_ss, which leaves sample_offset open where the receive die is fast.
       Training took 3792 word clocks in the clean case and 3831 at worst (training bench at the five
       pairings, 19 cases each, logic in Icarus on the model, commit e1e9123).
   * - The case phase_edge failed at tx_ff_rx_ss (training bench, commit e1e9123): the data moved
       10 ps early asked for a phase code two below 2, the centre of the unmoved lanes there.
     - That centre lies near the early end of the range, so the moved centre fell below code 0,
       and the search stopped at code 1 with no edge in reach at the fast side.
     - The case moves the data toward the middle of the range from the unmoved centre (early at
       code 8 or above, late below it). The search then moved from 2 to 5 at tx_ff_rx_ss and from 11
       to 8 on the typical model (the case alone in Icarus).

1.15 Merged build
-----------------

The driver, bias, fine phase delay, receive timing, capture flop and logic were built apart and
first ran together in the whole CI run at commit ca6caa5 (clean clone, 8 cores). Table 17 gives
the two failures that run showed, and the one that the first fix brought in, with their fixes.

.. list-table:: Table 17. Merged build
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - chain_match missed at eight of nine trim conditions, worst 1.35 ps at ff 0 C, where the
       transmit unit read 124.26 ps against a chain unit of 125.61 ps.
     - The trim bench timed the serialiser's unit as the slope of nine fronts from the pilot to
       D7. The pilot now leaves on the fine phase delay's own time at code 8, not one unit ahead of
       D0, so it pulled the slope down.
     - The serialiser's unit is timed on D0 to D7 alone. The trim bench at tt, ss and ff at 0 C then
       gave 0.10 to 0.31 ps (the 0.31 ps is the receive die at ss 0 C, already on signoff/pending).
   * - The planted STOP tap fault was not caught: the training bench at tt stopped with "timestep
       too small" in the receive run, so stop_position gave no value.
     - With STOP one unit early the receive die's operating point failed. The start from zeros
       that stands in for it then stopped at 21 ps in the bias core's loop at reltol 1e-3. That
       start had not run since the steering bias came in, because the operating point converges on
       the product.
     - A start from zeros that stops is run once more at reltol 1e-4, where the same deck ran
       through. Taking 1e-4 for every start from zeros was tried first (whole run at baf03c6): at
       ff, where the operating point fails on the product too, that start stopped at 14 ps, while
       at 1e-3 it had run (whole run at ca6caa5), so the start keeps 1e-3 and falls back to 1e-4.

1.16 Receive chain against the characterised unit
-------------------------------------------------

The characterised unit is the unit chain's one-UI train, because data sends a front through each
unit every UI. The trim bench timed the receive chain on the pilot's crossings of nodes 1 to 7, and
the pilot passes units at rest, so it runs at the lone front's speed. At ss 0 C, code 42, the pilot
ran 125.40 ps against 125.37 ps for the unit chain's lone front, and the three data fronts behind it
ran 125.12 ps against the chain's train of 125.10 ps (the trim bench's decks at commit 10a0944, run
outside the bench). The bench now times the receive chain on those three data fronts, each over
nodes 1 to 5 (two rising and two falling spans), and prints the pilot's unit as rx_pilot_unit_ps.
Every timed crossing must lie within 0.4 UI of its slot behind the pilot and come before STOP.

Table 18 gives the trim bench on this measure at the nine conditions (schematic, commit a54c91f,
one ngspice thread a run, two runs at a time). Both dies took the same code, the nearest one at
five conditions and the next slower one at tt 0 C and at ff. The loaded chain is the receive die's
unit chain with the deserialiser's tap loads described below, run outside the bench at that code
on each condition's own bias point.

.. list-table:: Table 18. Receive chain on its data fronts (trim bench, commit a54c91f)
   :header-rows: 1
   :widths: 12 8 16 16 10 10 14 14

   * - Condition
     - Code
     - Serialiser, chain (ps)
     - Receive data fronts, chain (ps)
     - Pilot (ps)
     - Chain match (ps)
     - Loaded chain (ps)
     - CPU (s)
   * - tt 0 C
     - 33
     - 125.55, 125.56
     - 125.38, 125.58
     - 125.70
     - 0.202
     - 125.32
     - 259
   * - tt 25 C
     - 34
     - 124.48, 124.52
     - 124.31, 124.55
     - 124.62
     - 0.236
     - 124.32
     - 291
   * - tt 105 C
     - 31
     - 124.54, 124.65
     - 124.30, 124.68
     - 124.72
     - 0.381
     - 124.47
     - 255
   * - ss 0 C
     - 42
     - 125.06, 125.07
     - 125.12, 125.10
     - 125.40
     - 0.023
     - 124.89
     - 284
   * - ss 25 C
     - 44
     - 124.42, 124.48
     - 124.46, 124.50
     - 124.75
     - 0.052
     - 124.30
     - 303
   * - ss 105 C
     - 46
     - 124.41, 124.56
     - 124.33, 124.58
     - 124.77
     - 0.254
     - 124.40
     - 226
   * - ff 0 C
     - 20
     - 125.65, 125.61
     - 125.37, 125.64
     - 125.74
     - 0.274
     - 125.36
     - 271
   * - ff 25 C
     - 19
     - 125.56, 125.55
     - 125.26, 125.57
     - 125.65
     - 0.312
     - 125.30
     - 265
   * - ff 105 C
     - 13
     - 125.29, 125.34
     - 124.97, 125.36
     - 125.45
     - 0.390
     - 125.11
     - 263

On its data fronts the receive chain runs 0.02 ps slower to 0.39 ps faster than the characterised
unit, so chain_match misses at tt 105 C, ff 25 C and ff 105 C. The pilot's figure had met there only
because the pilot's lone-front speed took back most of that gap. Two differences of circuit were
measured outside the bench on the trim bench's decks of commits 10a0944 and a54c91f, which hold the
same circuit. The deserialiser's node taps drive the capture flops and its fb taps drive the hold
gates, whose outputs sit on each mux's second input, while every tap of the unit chain, the ring and
the serialiser drives only its wire. A loaded tap switches later and pulls less charge back through
its input, so the unit chain carrying a flop on each node tap (clock low) and a hold gate on each fb
tap (clear low, its output on the mux's second input) ran 0.19 to 0.28 ps faster. The flop alone
gave 0.155 ps and the hold gate alone 0.077 ps at tt 25 C. The deserialiser's own switching also
lowers its summed starving gate drive by 0.14 mV (ss 0 C) to 0.22 mV (tt 25 C) during a frame, where
the unit chain's moves by 0.01 mV. With both references held by ideal sources its data fronts ran
0.085 ps (ss 0 C) and 0.145 ps (tt 25 C) faster. A rest of 1.15 ns in place of 0.15 ns between reset
and the pilot moved them by 0.03 ps or less.

.. list-table:: Table 19. Receive chain against the characterised unit
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - chain_match missed at ss 0 C, where the receive chain read 0.306 ps slower than the
       characterised unit at code 42 (whole CI run at baf03c6, and 0.3056 ps from the trim bench
       alone at commit 10a0944).
     - The pilot was timed against a train's unit. The deserialiser's loaded taps and its
       reference shift are not in the unit chain.
     - Attempt 1: the steering bias (section 1.13), 0.296 ps before and 0.302 ps after. Attempt 2,
       built: the receive chain timed on its data fronts (Table 18), 0.02 to 0.39 ps, missed at tt
       105 C, ff 25 C and ff 105 C. Attempt 3, outside the bench: the receive die's unit chain with
       the deserialiser's tap loads gives a chain match of 0.03 to 0.23 ps at the nine conditions
       (loaded chain of Table 18 against the data fronts, the serialiser's figure included). The
       receive ring's units carry no such loads, so the receive die's ring residual would then read
       0.31 to 0.42 ps at tt 105 C and at ss 0, 25 and 105 C (computed from the runs' loop
       residuals, not run), and attempt 3 is not built. The mend is one tap load on every chain of
       both dies (the unit chain, the ring and the serialiser's dummy taps loaded as the
       deserialiser's taps are), which changes blocks of both dies and every bench.
   * - The mend of attempt 3 was built apart (commit c5fe625): the receive tap's load on every tap
       of the serialiser, the ring and the unit chain. On the trim bench it met chain_match at the
       nine conditions (0.028 to 0.228 ps) with every trim row met. Merged with the phase search and
       the model's fit of section 1.11 (commit e0b9199, not kept), the lanes moved the transmit code
       at ss from 46 to 45, and ss (codes 45, 45, 10) read sample_offset +10.1 ps while tx_ss_rx_ff
       (45, 21, 15) read sample_tilt -1.11 ps a bit (lanes at tt, ss and tx_ss_rx_ff, schematic,
       128 bits each, 0 errors; tt read +4.5 ps and +0.04 ps a bit).
     - Each die's trim leaves its unit up to half a code step from the target, and the tilt takes the
       difference of both dies' units, so a code that moves on one die moves the tilt by about 1 ps
       a bit.
     - Attempt 4, not kept. The loads stay out until the receive code is chosen against the
       transmit die's unit rather than the target, so that a trim step no longer reaches the tilt.

1.17 Sampling margin
--------------------

The first margin run at tt (commit 043c099, the receive die behind the driver with the serialiser's
fronts replayed, 16 PRBS7 frames a side) set the data 52.8 ps early and 51.8 ps late against the
pilot, just inside the model's edges of 55.9 and 54.9 ps, and both failed: 76 and 30 bits of 128.
Groups of five frames at 15, 25, 35 and 45 ps each way (runs by hand on the same deck) passed late to
45 ps but failed early at 25 ps, where the frames with D0 at 0 strobed nothing.

A pilot followed by a 0 is a pulse, and the receive chain narrows it a unit at a time. With the
nodes saved (tt, code 34), a pilot of 120 ps at node 0 left node 8 at 93 ps wide, one of 97 ps (data
25 ps early) at 36 to 45 ps, and STOP did not fire on the narrower. A trailing front that follows
the leading one within a unit delay finds the starved node short of its swing and runs faster, so
the narrowing grows as the pulse narrows. The early side of the window is therefore bounded by the
narrowest pilot that fires STOP, not by sampling, and the model, which timed every front at its own
unit delay, put the edge 30 ps too far out. A frame that loses its pilot is not cleared, so the one
after it is corrupted too.

The margin bench now measures the narrowest pilot in the same bench run: after its warm-up the
margin deck takes frames of zeros, D0 earlier in each, and the pilot widths at node 0 of the last
frame that strobed and the first that did not bracket it. The model loses a frame whose pilot at
node 0 is narrower (pulse_min_s). At ss (commit e5b043f, frames driven at the pad from the
characterisation's 50 ohm source) that limit read 97.3 ps nominal and 102.2 to 107.9 ps with
mismatch (seeds 1 to 4), and the early edge bracketed at 20.8 ps passing and 28.9 ps failing
against the model's 23.8 ps. Driven that way the frames stopped the run at ff ("timestep too small"
at the first capture, at steps of 2.25 and 2 ps and with chgtol 1e-16), so the ladder then ran on
the margin deck itself, whose numerics the lane has met at every corner. The characterisation's
pulse chain has since replaced it (section 1.19).

The first runs also read the late side 10 to 25 ps inside the model's edge (at ss the whole pattern
failed 12 bits 40.5 ps late, then 31.1 ps late, and passed 22.9 and 18.6 ps late). The errors were
all in the first two frames of the late group, which followed the early side's outside frames. A
pilot that dies there leaves the chain uncleared, and the next two frames are lost with it. Each
side then ran from the pilot outwards, the early side first, with two ungraded frames at no delay
between the sides. At ss (commit 96ea503, by hand) the whole pattern then passed 31.1 ps late, the
model's worst frame passed 37.3 ps late and failed 43.6 ps late, against the model's late edge of
43.6 ps, and the margin read 0.40 UI against the model's 0.52 (4 % against the brackets' middles).
That bench still started the late side four brackets (12.5 ps) inside the model's edge, which the
false failures had suggested, so the late reading could stand up to 12.5 ps short of the edge
(section 1.21 gives the search that replaced it).

In the whole run at commit 96ea503 the margin was 0.356 to 0.409 UI at ss over seeds 0 to 4 and 0.352
to 0.509 UI at the five pairings, each in one run but tx_ff_rx_ss, and the model stood within 4.1 to
14.0 % of the brackets' middles at four pairings and 23.0 % at tx_ff_rx_ss (0.661 against 0.537 UI),
where its late edge is 54.9 ps and the transistors' passed at 37.4 and failed at 42.5 ps. The model
without the narrowest pilot (attempt 1) stood 30 ps out on the early side; with it (attempt 2) the
late edge still stood 6 to 17 ps out at tt and tx_ff_rx_ss. Those readings were themselves up to
12.7 ps short of the edges (section 1.21). The third attempt gives the model the capture flop's
setup and hold (section 1.20) and the chain's pulse limit on every pulse (section 1.19), and judges
it against edges found to 1.4 ps on the transistors.

Two remedies for the early side were considered, and neither is built. With STOP where it is, a
pilot slot longer than a UI by x moves every data front x later, so the early side gains x and the
late side loses x, and the window does not grow. Keeping the sampling point instead moves STOP, the
freeze and the release x later, and spends x of the gap from release to the next pilot, which is 72
to 80 ps at ss (76.8 to 77.7 ps in frames of zeros at commit b56ecb1, section 1.19) and 37.5 ps with
the wire loads doubled (section 1.18). A STOP that sets on the pilot's leading front does not help,
because the pulse is lost in the units before it reaches STOP (section 1.19).

1.18 Wire loads doubled
-----------------------

With 0.30 fF on every local net (lane bench by hand at commit 0ece309, schematic, 128 PRBS7 bits a
run, no errors) every unit ran slower at a given code, and the trims moved from codes 34 to 44 at
tt and from 46 to 59 at ss 105 C (54 at ss 0 C). Both dies still reach 125 ps, at ss with four codes
of the 64 to spare. The release came later after STOP (133.4 against 116.8 ps at ss), so the next
pilot followed it by 37.5 ps at ss 105 C against 72.4 ps with the loads as drawn.

The sampling offset at the flops read +13.7 ps at the worst bit at ss (both ends of the temperature
range) and +9.1 ps at tt 105 C, against the project's bound of 8 ps, while the model fitted at the
same corner put it at -3.4 ps (ss). The offsets grew from D0 to D7 (+6.2 to +13.7 ps at ss), so
most of it is a tilt: the deserialiser's latch nodes carry their taps and flops as well as wire,
and doubling the wire widens the gap between the receive chain and the unit chain that sets the
receive code, which chain_match already shows with the loads as drawn (section 1.16). The
designer's remedy is the one of section 1.16: the receive tap's load on every chain, so that the
unit chain, the ring and the serialiser see the deserialiser's node load, with the receive code
chosen against the transmit die's unit so that a code step does not reach the tilt.
1.19 The pilot's cliff and the chain's pulse limit
--------------------------------------------------

The early side of the window ends where the receive chain can no longer carry the pilot to STOP. In
runs by hand on the margin deck at commit b56ecb1 (nominal die, every node of the chain saved, a
ladder of frames of zeros with D0 early), a pilot of 99.9 ps at node 0 fired STOP at ss and one of
99.5 ps did not, and at tt the pair was 96.9 and 96.6 ps. Each inversion of a unit is a starved ramp
whose next switch responds about 40 ps after its input front, while the ramp node needs 64 to 81 ps
to come within 10 mV of its rail. A trailing front that comes sooner finds the ramp node short of
the rail, crosses the next threshold early, and the pulse narrows further at every unit. The
narrowing grows from 0.8 ps a unit at 112 ps to 12.7 ps a unit in units 6 and 7 near the limit,
where node 8 gains about 43 ps of width for each ps at node 0. From 99.5 ps the pulse reached node 8
only 41 ps wide with a swing of 0.50 V, and STOP's starved node stayed above half the supply for
21 ps, too short for its restore inverter. Units fed a high pulse narrow it by 4 to 7 ps there, and
the others widen it by 1 to 2 ps.

A standalone chain of nine units with STOP on node 8, fed from a 200 ohm source, showed the same
collapse 2.1 ps (ss) and 1.9 ps (tt) narrower. In that chain the limit stayed at 0.78 of a unit
delay with other codes, with the rail switches at 16 fins, the bleeders at 4 fins or the muxes at
4 fins, and a faster or unstarved STOP moved it by less than 0.25 ps. The limit is a property of the
units, so no size change inside the budget moves it, and only a wider pilot would (section 1.17).
A STOP that sets on the pilot's leading front gains nothing. The same runs gave STOP 1057.4 to
1058.1 ps after the pilot at node 0, the release (sel falling) 114.8 to 115.1 ps after STOP, and the
next pilot 76.8 to 77.7 ps after the release.

Every characterisation measures the limit on a chain of its own, and the fitted parameters carry it
as pulse_min_s, which the model applies to every pulse at node 0 (the pilot and every run of equal
bits up to the precharge front). The margin bench takes its model from the same characterisation and
no longer runs a ladder of its own. The chain is the receive die's receiver
and units 0 to 8, each node loaded as in the deserialiser, with STOP on the tap of node 8 and both
references held at the bias state by sources. The pad is driven through 50 ohm with the pad edges of
the receive run, so node 0 carries the receiver's own edges. Single high pulses 2.4 units apart run
down six widths from 0.90 to 0.66 units, and a second run steps through the bracket in 1 ps steps.
Each pulse must find every node at its rail half a unit before it is due there, and STOP low. The
two runs of 11 pulses took 10.8 to 11.3 CPU s. Low pulses (a lone 0) died 0.2 ps (ss) to 1.2 ps
(tt) narrower than high ones in runs by hand on the same chain, so only high pulses, the pilot's
own, are sent. The chain's units carry no mismatch, which is drawn below the receive die's blocks,
so pulse_min_s is the nominal limit at every seed.

Table 20 sets the chain against the receive die at the nominal seed. The die's limit comes from the
margin bench's ladder, refined by four rungs of 1 ps inside its bracket in a local run cut short
after the ladder (branch commits 1041635 at tt and 55b2ef6 at ss and ff, schematic). The bench's own
ladder, in rungs of about 5 ps, read 94.5, 99.9 and 98.2 ps.

.. list-table:: Table 20. Narrowest pulse at node 0 that fires STOP, widest that died and narrowest that fired in brackets
   :header-rows: 1

   * - Corner (codes)
     - Chain of the characterisation
     - Receive die, margin deck
     - Difference
   * - tt (34, 34)
     - 94.87 ps (94.37, 95.36)
     - 96.46 ps (95.99, 96.93)
     - 1.6 ps
   * - ss (46, 46)
     - 97.85 ps (97.34, 98.35)
     - 99.97 ps (99.30, 100.65)
     - 2.1 ps
   * - ff (21, 21)
     - 94.99 ps (94.49, 95.48)
     - 98.24 ps (97.73, 98.75)
     - 3.3 ps

The chain reads narrower at every corner, and the aim of 2 ps is missed at ss and ff. The receive
die alone, driven at its pad by the chain's edges with its bias block live and single pulses one
frame apart, split the difference in runs by hand. At ss it read 99.3 ps with the chain released
75 ps before the pulse reached node 0, as in a frame, and 98.6 ps released 1.3 ns before it. The
die's own loads and live references therefore add about 0.75 ps, the release about 0.7 ps, and the
driver and channel the rest. At ff the die read 97.6 ps one frame apart, and the run with a long
rest stopped with "timestep too small" in the bias core. Only that die run would come within 2 ps,
for about 33 CPU s a run of five or six pulses, so it is not the characterisation's run. Lone data
bits have no release ahead of them, so about 0.7 ps of the difference does not reach them.

The lane bench reads every lone data bit (a single UI between opposite bits) of its counted frames
at node 0, between its two fronts at half the receive supply, and prints the narrowest with its
frame, bit and level (lone_bit_node0_ps). Dk is latched at node 7-k, but the freeze stops the front
behind it a unit short, so its width is also read at node 6-k (node 0 for D6 and D7), the last node
that both fronts cross (lone_bit_latch_ps). lone_bit_room_ps is the width at node 0 less the same
run's pulse_min_s. The row lone_bit_room asks for 10 ps, which covers the mismatch shift of the
limit (up to +9.1 ps over seeds 1 to 4 at ss in the whole run at commit 96ea503). Table 21 gives the
lane at two corners.

.. list-table:: Table 21. Narrowest lone bit in the lane (schematic, commit c7d23e3, 16 counted frames, 28 lone bits)
   :header-rows: 1

   * - Corner
     - At node 0
     - Frame, bit, level
     - Last whole node
     - pulse_min_s
     - Room
   * - ss
     - 116.87 ps
     - 16, D5, 1
     - 113.95 ps (node 1)
     - 97.85 ps
     - 19.02 ps
   * - tt
     - 120.53 ps
     - 6, D6, 0
     - 120.53 ps (node 0)
     - 94.87 ps
     - 25.66 ps

1.20 The late edge and the capture flop's setup
-----------------------------------------------

The model's late edge stood 6 to 17 ps beyond the transistors' at tt and tx_ff_rx_ss (whole run at
commit 96ea503). In runs by hand on the margin deck at tt (commit b56ecb1, codes 34, 34, phase 8)
the model's worst late frame, D0 to D7 = 0, 1, 1, 1, 1, 1, 0, 1, passed 44 and 46 ps late and failed
47.3 and 48.6 ps late, on D6 alone. D6 is latched at node 1, and at 46 ps its front reached the flop's
d pin 13.0 ps before the flop's own clock (clki), at 47.3 ps only 12.1 ps before it. The unit
delays, STOP and the tap delays of the model agreed with the run within 1.5 ps. The model had taken
half of the plan's freeze aperture, 4 ps, on each side of the clock, while the capture flop, whose
master is a transmission gate holding on its own node, needs about 13 ps of setup.

Every characterisation now runs the capture flop behind a node tap at the corner, with its own clock,
in a coarse run of 4 ps steps and a fine run of 0.5 ps steps around each boundary, and gives the setup
and hold at the d pin against clki for the worse of the two values (11 CPU s at tt). At tt the setup
read 13.1 ps and the hold -8.5 ps: the master closes as clkb falls, before clki reaches half the
supply. The model's late edge takes the setup and its early edge the hold, in the margin search, the
error count and the error-rate estimate. The logic's frames keep the plan's symmetric aperture, on
which the phase search centres the window, and the lane's sampling offset is read at the d pin
against clki without either, as before, so neither the codes nor the sampling rows move.

With the setup and hold, the pulse limit on every pulse and edges found to 1.4 ps on the
transistors (the third attempt at model_margin), the whole run at commit 5a673bf put the model within
0.4 to 11.8 % of the middles of the transistors' brackets at the five pairings, so the row is met.
The early edge stands within 1.3 ps at every pairing. The late edge stands within 2.7 ps at four of
them and 6.6 ps inside at ss, where the flop's setup is 17.1 ps, and 10.3 ps inside at ss with the
wire loads doubled, where it is 25.7 ps. That cause was not run down: either the flop measured
alone needs more setup than inside the chain, or the model's sampling point runs early of the lane's
at ss, as the lane's own comparison has shown (-4.0 against +6.8 ps at the worst bit, Table 14 of the
datasheet). The model is nominal, so with mismatch it stands up to 6.4 ps out
on the early side (seed 3) and 7.1 ps inside on the late side (seed 4), 12.9 % at worst.

1.21 Edges found on the transistors
-----------------------------------

The margin bench of commit 96ea503 placed the whole pattern one bracket (3.1 ps) inside the model's
early edge and four inside its late edge, and never ran a side again once it held a pass and a fail,
so each side was known only to 12.7 ps and every one-run point read the model's margin less
0.125 UI. The bench now finds each edge on the transistors while its run goes: it pauses before
every frame, reads the words captured so far and sets the next frame's sources (each frame has its
own sources in series with the others', altered while the run is paused), so each side is bracketed
within 1.4 ps and the whole pattern placed at the last passing delay in one run.

The first search started from probes of the model's worst frame, bisected them and ran the whole
pattern at the last passing probe. In development runs (commits 6951b81 to f496310) the probes
passed 1.4 to 4 ps beyond the delay at which the whole pattern then failed, on frames the model did
not rank worst and, late at ss with the wire loads doubled, on the very frames that had passed as
probes at that delay: a frame read alone after a filler meets the chain and the references in
another state than inside the pattern. Each failed pattern cost up to 16 frames and a retreat, and
points took 100 to 133 frames. The model's edge, by contrast, stood within 1.4 ps of the whole
pattern's at most points. The search now runs the whole pattern first at the model's edge and uses
probes only beyond a passing pattern, where a failing probe closes the bracket at once. In the first
whole run with it (commit 9fda3c7) the probes of mismatch seed 2 at ss still passed 8 ps beyond the
pattern's late edge on the model's worst frame, while the pattern failed on frames 1, 6, 7 and 9 in
turn, and the point ran out of its 160 frames. Once a whole pattern has failed beyond the last that
passed, the gap between them is now halved with whole patterns alone.

The first steered run (margin bench by hand at tt, commit 6951b81) showed that a pilot lost in the
chain can hold the deserialiser out of step for good. After an early probe whose pilot died (51 ps
wide at the source), the fillers, all the same frame, were strobed about 240 ps later than before
and captured wrong, every frame, for the 116 frames left in the run: with the chain uncleared, STOP
fired on a data front, and each frame that followed repeated the same timing.
Earlier runs, whose recovery frames carried different words, came back within two frames. The logic
resets the deserialiser between its own tests, so the bench now does the same after a failure: the
receive die's reset is held for 0.65 ns ahead of a frame and released 50 ps after its word-clock
edge, as at the start of the run, and the next group waits for that frame. In mission mode the logic
watches the strobes and not the words, and a lane held out of step this way strobes at its usual
rate, so nothing flags or resets it; that case stands on signoff/pending. A frame that comes wrong after a group also counts against the group, so a delay that
spoils the next frame fails.

