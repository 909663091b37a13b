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
     - Lead-in of 4 ns with reset held to 3 ns; strobes before the end of reset are not counted,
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

