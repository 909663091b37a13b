=====================================
orpwaft lane datasheet
=====================================

1. Design
=========

orpwaft is a die-to-die data slice on ASAP7 FinFET models at 0.7 V. A slice carries 16 data lanes,
one spare lane and one forwarded 800 MHz word-clock lane over 2 mm of silicon interposer. Each
data lane carries 8 GBd wave-front train (WAFT) frames, which is 6.4 Gb/s of payload. This
datasheet covers the first lane, whose data path is built in transistors. The clock lane, the
replica rings, the logic and the link model are not built yet, and their rows stand on
signoff/pending.

A frame lasts ten unit intervals (UI) of 125 ps, exactly one word clock. The line rests at 0
between frames, so the pilot is always a rising edge.

.. list-table:: Table 1. Frame
   :header-rows: 1

   * - Slot
     - 0
     - 1 to 8
     - 9
   * - Line
     - pilot (1)
     - D0 to D7
     - precharge (0)

A unit is a transmission-gate 2:1 mux followed by a delay element of three current-starved
inversions, biased from VREFN and VREFP. A unit inverts, so polarity is kept by position. The
transmit chain is loaded in parallel while EN is low and released when EN rises. The pilot leaves
first and each data bit follows one unit later. The receive chain latches all eight bits when the
pilot reaches its STOP tap, then captures them, clears itself to its rest pattern and re-arms.
No bit-rate clock exists on either die.

2. Blocks
=========

Table 2 lists the blocks of a lane. Leaf cells are xschem schematics in cells/, and the blocks
above them are hand SPICE in spice/. Every local net carries an estimated wire load of 0.15 fF
times wire_scale, added when the netlists are built, and every resistor and capacitor follows its
die's spread (res_tx, cap_tx on the transmit die and res_rx, cap_rx on the receive die).

.. list-table:: Table 2. Blocks of a lane
   :header-rows: 1

   * - Block
     - Die
     - Ports
     - Leaf cells
   * - serialiser
     - TX
     - d[7:0], wclk, vrefn, vrefp, sout, vdd, vss
     - waft_mux, waft_de, ser_en_gate, ser_en_driver, ser_load_true, ser_load_invert, des_tap
   * - driver
     - TX
     - in, pad, vdd, vss
     - tx_drv
   * - receiver
     - RX
     - pad, out, vdd, vss
     - rx_amp
   * - deserialiser
     - RX
     - in, rst, vrefn, vrefp, q[7:0], strobe, vdd, vss
     - waft_mux, waft_de, des_tap, des_hold_lo, des_hold_hi, des_stop, des_freeze, des_flop,
       des_timer, des_delay, des_strobe
   * - bias
     - both
     - c[5:0], en, vrefn, vrefp, vdd, vss
     - bias_core, bias_dac

The bias block of a die serves every lane of that die, so the lane bench places it outside the
die wrappers (tx_die, rx_die) on its own supply and charges a lane one sixteenth of its energy.

3. Results
==========

Table 3 gives the results of this build. Every figure comes from the schematic (nothing is drawn),
on ngspice 45 with the ASAP7 models. Transistor runs state their bit count, and no error rate is
claimed from them.

.. list-table:: Table 3. Results of this build
   :header-rows: 1
   :widths: 30 14 14 42

   * - Figure
     - Value
     - Limit
     - Run and source
   * - PRBS7 bit errors, typical lane, both neighbours switching
     - 0 of 128
     - 0 of at least 127
     - lane bench at tt (signoff sim), transistor lane, schematic
   * - Victim eye height at the receive pad
     - 610 mV
     - at least 300 mV at ss
     - lane bench at tt, schematic (348 mV at ss, Table 3a)
   * - Energy a payload bit, both ends and a sixteenth of each bias block
     - 0.154 pJ
     - 0.6 pJ with the clock lane's sixteenth
     - lane bench at tt, schematic; the clock lane is not built
   * - PRBS7 bit errors at 10 GBd (stretch)
     - 0 of 128
     - 0
     - lane bench at tt with ui_ps = 100, schematic
   * - Trim codes found at tt (transmit, receive)
     - 35, 35
     - 0 to 63
     - lane bench at tt, unit chains at 125.3 ps
   * - Channel insertion loss at 4 GHz, line alone
     - 2.098 dB
     - 2.0 to 2.2 dB
     - channel deck at tt, model
   * - Coupling of each neighbour
     - 15.56 %
     - at least 15 %
     - channel deck at tt, model
   * - Driver output resistance at mid-swing (up, down)
     - 41.5, 41.6 ohm
     - 40 to 60 ohm
     - driver block deck at tt, schematic
   * - One-UI width loss through nine units at the chosen code
     - 3.5 %
     - at most 10 %
     - pulse bench at tt (link.py pulse), schematic
   * - Trim DAC at tt 25 C, each die: step at 125 ps and at 138 ps
     - 1.19, 1.44 ps
     - 2.5 ps (design target 1.25 ps at 125 ps)
     - DAC bench at tt (signoff sim dac), 64 codes, schematic
   * - Trim DAC at tt 25 C: fastest and slowest unit delay
     - 96.8, 180.4 ps
     - 112 ps or less, 138 ps or more
     - DAC bench at tt, schematic
   * - Trim DAC at tt 25 C: reversals and largest step between 112 and 138 ps
     - 2, 6.2 ps (bench defect)
     - 0, 2.5 ps
     - DAC bench at tt. Every reversal lies at a code (43, 45, 52, 55) where the chain's operating
       point failed and the bench fell back to a run from power-up, which reads about 4 ps slow.
       The codes around them step by 1.1 to 1.2 ps. The fallback is a bench defect, listed on
       signoff/pending; the trim rows are not judged yet.
   * - Deserialiser STOP to freeze, to capture and to release
     - 8.0, 11.7, 111 ps
     - 20, 45 and 140 ps at ss (design targets)
     - deserialiser block deck at tt 25 C by hand, ideal references, walking one and zero, 16
       frames, 0 word errors; schematic
   * - Deserialiser common sampling offset at ss 105 C (block deck by hand, ideal references)
     - +5.4 ps
     - 8 ps budget line (design target)
     - deserialiser block deck copy at ss 0.665 V 105 C, schematic; uses most of its budget line
   * - End of D7 at the chain's input after STOP, and common sampling offset
     - 68 ps, -0.8 ps
     - release after D7 ends; offset within 3 ps
     - deserialiser block deck at tt 25 C, schematic (release 43 ps after D7 ends)
   * - Serialiser load with boost at ss 105 C
     - 75.3 ps
     - 62.5 ps (design target, 0.5 TU)
     - serialiser block deck at five conditions, schematic; missed, see section 5

Table 3a gives the lane at every pairing, from a whole signoff run of a clean clone (.ci/run).
Each lane run took 630 to 790 CPU seconds on one thread, and the whole CI run about 20 minutes
on 8 cores.

.. list-table:: Table 3a. Transistor lane at every pairing (schematic, 16 PRBS7 frames each)
   :header-rows: 1

   * - Pairing
     - Codes TX, RX
     - Bit errors
     - Eye (mV)
     - Energy (pJ a bit)
     - CPU (s)
   * - tt
     - 35, 35
     - 0 of 128
     - 610
     - 0.154
     - 759
   * - ss
     - 52, 52
     - 0 of 128
     - 348
     - 0.144
     - 681
   * - ff
     - 19, 19
     - 0 of 128
     - 700
     - 0.162
     - 841
   * - tx_ss_rx_ff
     - 52, 19
     - 0 of 128
     - 357
     - 0.141
     - 745
   * - tx_ff_rx_ss
     - 19, 52
     - 0 of 128
     - 687
     - 0.169
     - 811

The slow eye of 348 mV meets the specification's 300 mV but misses the plan's design target of
380 mV. The energy column holds both ends and a sixteenth of each bias block, without the clock
lane.

Figure doc/channel_loss.png shows the channel's insertion loss and crosstalk, and
doc/eye_tt.png the victim's eye at the receive pad in the typical lane run.

4. Changes from the published circuit
=====================================

The published WAFT serialiser linked blocks on one die in 0.18 um CMOS at 1.8 V ("Adaptive
Network-on-Chip with Wave-Front Train Serialization Scheme", section A). Table 4 lists each change
made here and the simulation or case that forced it.

.. list-table:: Table 4. Changes from the published circuit
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Forced by
   * - The two chains sit on different dies, each with its own bias block and a 6-bit trim DAC.
     - The dies take corners independently. At fixed references the unit delay needs vrefn of
       0.337 V at tt 25 C, 0.367 V at ss 0 C and 0.287 V at ff 105 C for 125 ps (unit block
       deck), so each die must trim itself.
   * - Polarity is kept by position: the clear forces the alternating rest pattern, the tail of
       the transmit chain is tied to vdd, odd bits are loaded inverted, and the capture register
       restores true data.
     - Design review case R1 (three inversions a unit); deserialiser walking-one and walking-zero
       bench at tt.
   * - The receive bits are sampled at STOP by flops on the unit inputs (latch nodes 0 to 7);
       the hold loop (mux and the delay element's first two inversions, fed back from fb) only
       freezes the chain before its clear.
     - Feeding a three-inversion unit's output back to its own mux makes a ring oscillator, so
       the hold takes fb. Sampling on the hold loop itself resolved about 0.4 TU inside the unit
       and left 105 to 117 ps to the next pilot instead of 168 ps (deserialiser block deck at tt).
       This departs from the plan and has not yet had the plan's second review.
   * - STOP sits 8.5 units beyond latch node 0, less the typical STOP-to-freeze delay, and detects
       the pilot's polarity.
     - Design review cases R2 and R5.
   * - The receive chain is cleared and re-armed every frame, and its release is timed by starved
       delay elements on the die's own references.
     - Design review cases R1 and S5: an early release lets the tail of D7 start a false frame.
   * - Starving is spread over all three inversions of the delay element.
     - Design review case R8; pulse bench: a one-UI bit through nine units.
   * - Geometric trim DAC of about 1 % a code, and a current-subtraction reference at 0.7 V.
     - Design review case R9; DAC sweep bench.
   * - EN low time from a starved delay element, tracking TU.
     - A trim error of a few picoseconds must never cut D7 short.
   * - Unterminated 42 ohm tapered driver and self-biased inverter receiver for the interposer.
     - Driver and receiver block decks on the interposer model: a 50 ohm driver closes the slow
       eye to 540 mV with both neighbours switching and worsens the skewed pairings' duty cycle.

5. Open items
=============

Every row and part not yet met or built stands on signoff/pending with its reason, and CI prints
that list. The clock lane, the replica rings, the logic, its flow, the link model, the mismatch
draws and the four planted faults are not built yet.
