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

NOTES_MORE
