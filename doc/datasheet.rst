=====================================
orpwaft lane datasheet
=====================================

1. Design
=========

orpwaft is a die-to-die data slice on ASAP7 FinFET models at 0.7 V. A slice carries 16 data lanes,
one spare lane and one forwarded 800 MHz word-clock lane over 2 mm of silicon interposer. Each
data lane carries 8 GBd wave-front train (WAFT) frames, which is 6.4 Gb/s of payload. It is a
pre-layout design on predictive models. Nothing analog is drawn, so every transistor figure here
comes from the schematic with estimated wire loads.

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
first and each data bit follows one unit later. The receive chain samples all eight bits when the
pilot reaches its STOP tap, then clears itself to its rest pattern and re-arms. No bit-rate clock
exists on either die.

Each die trims its own unit delay to 125 ps with a 6-bit DAC. A ten-unit replica ring on each die is
counted by the logic against the word clock (transmit die) and the forwarded clock (receive die).
The receive code is then the centre of the window in which PRBS7 passes on the most lanes. The logic
repairs one failed lane onto the spare.

2. Blocks
=========

Table 2 lists the blocks. Leaf cells are xschem schematics in cells/, and the blocks above them are
hand SPICE in spice/. Every local net carries an estimated wire load of 0.15 fF times wire_scale,
added when the netlists are built, and every resistor and capacitor follows its die's spread.

.. list-table:: Table 2. Blocks
   :header-rows: 1
   :widths: 14 8 36 42

   * - Block
     - Die
     - Ports
     - Leaf cells
   * - serialiser
     - TX
     - d[7:0], wclk, phase[3:0], vrefn, vrefp, sout, vdd, vss
     - waft_mux, waft_de, ser_en_gate, ser_en_driver, ser_phase, ser_load_true, ser_load_invert, des_tap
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
   * - ring
     - both
     - ring_en, ring_out, vrefn, vrefp, vdd, vss
     - waft_mux, waft_de, ring_close, ring_enable, ring_buffer, des_tap
   * - clock_tx
     - TX
     - wclk, pad, vdd, vss
     - tx_drv
   * - clock_rx
     - RX
     - pad, wclk_rx, vdd, vss
     - rx_amp, clock_buf

The bias block of a die serves every lane of that die. Every bench hangs the other sixteen lanes'
starving gates and reference decoupling on each die's references (spice/slice_load.sp), and a lane
is charged a sixteenth of the bias block's energy and of the clock lane's. The bias core takes a
supply term (VDD - VGS)/Rsupply from a dense diode out of the DAC's input current, so the trimmed
unit delay stays flat against supply ("Adaptive Network-on-Chip with Wave-Front Train Serialization
Scheme", section B).

The precharge unit, whose release launches the pilot, takes its select from a fine phase delay
(ser_phase) set by phase[3:0], with phase3 the most significant bit. A higher code releases the
precharge unit later, so the pilot leaves later against D0 to D7 and every bit is sampled later. The
delay is a ramp starved on VREFN, on which bit k of the code switches 2^k equal load segments, so a
step follows the trimmed unit. The ramp starts when the boost window closes (en_boost). Load starts
on the word-clock edge, well before the pilot node falls. A later pilot takes its time from the
pilot's own slot, so the late end of the range is bounded by the narrowest pilot that the receive
chain still carries. Every bench ties the pins to code 8, and the lane bench takes the code as an
argument of its deck. Every characterisation runs sixteen copies of the delay from one edge, each
driving a precharge unit, and gives the model each code's pilot launch against code 8.

The replica ring holds ten units loaded exactly as the chain units. Its odd inversion is an extra
stage (ring_close) between unit 0's mux and its delay element, and ring_en acts through unit 0's mux.
Its starving gates sit on the die's references, as the chains' do, because switches in that path ran
its units up to 0.7 % slower than the chains. With ring_en low unit 0's mux selects vss and boost is
on, so the ring stops, and its one-fin bleeders draw 51 uA at tt 25 C (clock bench), about 0.7 fJ a
payload bit for both rings. The ring's half period is ten units plus a residual, which the logic's
count target takes out.

3. Logic
========

The logic is SystemVerilog in rtl/, one module a file, on the word clock. orpwaft_tx_top sits on the
transmit die and orpwaft_rx_top on the receive die, where the sequencer runs. Writes to the transmit
die cross a sideband modelled as a register path of 8 word clocks. Table 3 lists the ports of the
transmit die's top.

.. list-table:: Table 3. Ports of orpwaft_tx_top
   :header-rows: 1
   :widths: 20 8 12 60

   * - Port
     - Dir
     - Width
     - Function
   * - clk_i, rst_ni
     - in
     - 1, 1
     - word clock, asynchronous reset (active low)
   * - command_i
     - in
     - 16
     - sideband from the receive die: valid, command[2:0], payload[11:0]
   * - report_o
     - out
     - 19
     - sideband to the receive die: valid, code[5:0], count[11:0]
   * - data_i
     - in
     - 16 x 8
     - payload of the logical lanes, D0 in bit 0
   * - d_o
     - out
     - 17 x 8
     - serialiser words, launched from falling-edge registers
   * - frame_en_o
     - out
     - 1
     - frames sent; low holds the lines idle
   * - bias_en_o, code_o
     - out
     - 1, 6
     - bias enable, DAC code (a higher code is faster)
   * - ring_en_o, ring_i
     - out, in
     - 1, 1
     - ring enable and ring output

Table 4 lists the ports of the receive die's top. It runs on the forwarded clock.

.. list-table:: Table 4. Ports of orpwaft_rx_top
   :header-rows: 1
   :widths: 20 8 12 60

   * - Port
     - Dir
     - Width
     - Function
   * - clk_i, rst_ni
     - in
     - 1, 1
     - forwarded word clock, asynchronous reset (active low)
   * - write_i, address_i, write_data_i, read_data_o
     - in, out
     - 1, 6, 16, 16
     - register bus; read data one clock later
   * - command_o, report_i
     - out, in
     - 16, 19
     - sideband
   * - q_i, strobe_i
     - in
     - 17 x 8, 17
     - deserialiser words; a rising strobe writes the lane's retimer
   * - des_rst_o
     - out
     - 1
     - holds the deserialisers and retimers for the common restart
   * - bias_en_o, code_o, ring_en_o, ring_i
     - out, in
     - 1, 6, 1, 1
     - bias, DAC code and ring of the receive die
   * - data_o, data_valid_o
     - out
     - 16 x 8, 1
     - payload of the logical lanes after repair
   * - done_o, trained_o
     - out
     - 1, 1
     - training ended, and ended in mission mode

Table 5 is the register map. Registers are 16 bits wide and read-write unless marked.

.. list-table:: Table 5. Registers
   :header-rows: 1
   :widths: 14 22 64

   * - Address
     - Register
     - Fields (reset value)
   * - 0x00
     - CONTROL
     - [0] start (write 1), [1] retrim enable
   * - 0x01
     - STATUS (read only)
     - [3:0] phase, [4] done, [5] trained, [6] repaired, [7] unrepairable, [8] calibration failure,
       [9] time-out, [13:10] phase that timed out
   * - 0x02, 0x03, 0x04
     - TX_CODE, RX_RING_CODE, RX_CODE (read only)
     - [5:0]
   * - 0x05, 0x06
     - WINDOW_FIRST, WINDOW_WIDTH (read only)
     - first code of the window; [5:0] width, [12:8] lanes passing at the chosen level
   * - 0x07
     - LANE_MAP (read only)
     - [4:0] failed lane, [5] repair
   * - 0x08, 0x09
     - FAILED_LOW, FAILED_HIGH (read only)
     - failed-lane mask, lanes 0 to 15 and lane 16
   * - 0x0A, 0x0B
     - TX_RING_COUNT, RX_RING_COUNT (read only)
     - last count over 512 word clocks
   * - 0x0C
     - ALIGN_ATTEMPTS (read only)
     - [3:0]
   * - 0x10 to 0x20
     - ERROR_COUNT of lanes 0 to 16 (read only)
     - bit errors in 16 frames at the operating code, saturating
   * - 0x28 to 0x2D
     - LIMIT of bias, trim, sweep, classify, align, retrim
     - time-outs in word clocks (128, 3072, 1024, 256, 512, 1024)
   * - 0x30, 0x31
     - TX_TARGET, RX_TARGET
     - ring edges counted over 512 word clocks at 125 ps a unit (508)
   * - 0x32
     - TOLERANCE
     - ring count tolerance (5 counts)
   * - 0x33
     - MIN_WINDOW
     - least common window in codes (4)
   * - 0x34
     - RETRIM_GAP
     - word clocks between mission-mode ring counts (4096)

The count target of 508 holds the ring's typical residual of 9.9 ps against the data's unit delay
(trim bench at tt 25 C): 512 x 1250 / 1259.9. A count in 512 is 0.24 ps of unit delay.

Training runs the phases of Table 6 from a write of start. The counts are those of the clean case in
the logic bench (Icarus, typical model).

.. list-table:: Table 6. Training sequence
   :header-rows: 1
   :widths: 16 54 30

   * - Phase
     - Action
     - Word clocks
   * - bias
     - bias enable, settling
     - 64
   * - trim
     - both rings at once: four coarse decisions of 128 clocks, two fine decisions and two neighbour
       checks of 512, 16 clocks of settling before every count
     - 2706
   * - sweep
     - receive code over the ring code +-8: 16 settling clocks and 16 PRBS7 frames a code, a 17-bit
       pass mask a code, window and centre, a check at the centre
     - 615
   * - classify
     - failed lanes at the centre: none, one repaired onto the spare, or two or more unrepairable
     - 1
   * - align
     - lines idle, every deserialiser and retimer held, all lanes restarted on one frame, cross-lane
       marker checked
     - 40 a try
   * - mission
     - payload; both rings counted every 4096 clocks and each code stepped by one
     - 
   * - total
     - start to trained
     - 3427 (limit 4096)

Calibration fails when no lane passes at any code or a ring trim ends out of tolerance. A weak lane
that narrows the common window below 4 codes is treated as failed. Each phase has a time-out.

4. Link model
=============

The link model (model/) is bit-by-bit Python. It places every edge of every frame from the unit
delay against code on each die, the driver's and receiver's delays and edges, the channel's step
response, the crosstalk shift a neighbour edge, the STOP position and the STOP-to-sample offset.
Each of these is measured by block runs at the same corner in the same bench run
(benches/characterise.py), or by the trim sweep in the trim bench. Lane-to-lane skew comes from a
mismatch of 1.65 ps a unit (12 mV over the square root of 32 fins) drawn with a fixed seed.

The error-rate estimate is a dual-Dirac extrapolation. It assumes random jitter of 1 ps rms an
edge, pad noise of 3 mV rms and periodic jitter of 4 ps peak to peak, none of which ngspice's
silent devices simulate. Data-dependent jitter comes from the 16-frame PRBS7 pattern with both
neighbours switching. Table 7 gives the fitted figures at each pairing (training bench in the CI run
of section 5, block runs on the schematic).

.. list-table:: Table 7. Fitted model figures (training bench)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tx_ss_rx_ff
     - tx_ff_rx_ss
   * - Driver rise, fall (ps)
     - 43.8, 44.9
     - 83.5, 80.8
     - 32.1, 32.8
     - 79.7, 77.4
     - 32.1, 32.8
   * - Receive pad 10 to 90 % (ps)
     - 33
     - 79
     - 19
     - 72
     - 24
   * - Receiver rise, fall (ps)
     - 10.3, 11.4
     - 16.5, 16.1
     - 6.9, 7.9
     - 14.3, 8.8
     - 9.6, 13.2
   * - STOP position (units)
     - 8.49
     - 8.54
     - 8.48
     - 8.48
     - 8.54
   * - STOP to capture (ps)
     - -1.1
     - -1.5
     - -1.1
     - -1.1
     - -1.5
   * - Model sampling margin (UI)
     - 0.81
     - 0.77
     - 0.77
     - 0.73
     - 0.78

Capture is clocked from stopb, so it leads STOP by about a picosecond. The STOP position is counted
in units of the pilot's own travel along nodes 0 to 6, which runs 131.6 to 143.6 ps a unit behind a
rest against 125.0 to 125.6 ps for a one-UI train. The model's margin is not yet compared with the
transistors, because the margin bench is not built.

5. Results
==========

Every figure in this section comes from one whole signoff run of a clean clone (.ci/run at commit
92cfbeb) on the schematic with ngspice 45 and the ASAP7 models, or from the link model where it says
so. Transistor runs state their bit count, and no error rate is claimed from them. Table 8 gives
the rows of the specification.

.. list-table:: Table 8. Rows of the specification
   :header-rows: 1
   :widths: 34 22 18 26

   * - Row
     - Worst figure
     - Limit
     - Run and source
   * - PRBS7 bit errors, both neighbours switching, every pairing
     - 0 of 128 at each
     - 0 of at least 127
     - lane, five pairings, schematic
   * - Victim eye height at the receive pad, ss
     - 486 mV
     - at least 300 mV
     - lane at ss, schematic
   * - Energy a payload bit, both ends and a sixteenth of the bias blocks and the clock lane, tt
     - 0.153 pJ
     - at most 0.6 pJ
     - lane at tt, schematic
   * - Trim error, each die
     - 0.70 ps (ss 0 C)
     - at most 1.25 ps
     - trim, nine conditions, schematic
   * - Largest trim step between 112 and 138 ps
     - 1.43 ps (tt 0 C, ff 0 C)
     - at most 2.5 ps
     - trim, nine conditions
   * - Unit delay at the fastest code
     - 107.9 ps (ss 105 C)
     - at most 112 ps
     - trim, nine conditions
   * - Unit delay at the slowest code
     - 158.0 ps (ff 0 C)
     - at least 138 ps
     - trim, nine conditions
   * - Reversals between 112 and 138 ps
     - 0
     - 0
     - trim, nine conditions
   * - Trimmed unit delay for a 5 % supply step, ss
     - 1.53 % (0 C), 1.37 % (105 C)
     - at most 3 %
     - supply, schematic
   * - Training word clocks, every pairing
     - 3466
     - at most 4096
     - training, logic in Icarus on the model fitted at each pairing
   * - Failed training cases, every pairing
     - 0 of 10
     - 0
     - training, model
   * - Logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - logic, Icarus on the typical model
   * - Channel loss at 4 GHz, coupling of each neighbour
     - 2.098 dB, 15.56 %
     - 2.0 to 2.2 dB, at least 15 %
     - channel deck (model of the line)
   * - PRBS7 bit errors at 10 GBd, tt (stretch)
     - 0 of 128
     - 0
     - lane at tt, ui_ps = 100, schematic
   * - Error-rate estimate, tt (stretch)
     - 1e-164
     - 1e-12
     - model. Assumes 1 ps rms random jitter an edge, 3 mV rms pad noise and 4 ps peak-to-peak
       periodic jitter, with data-dependent jitter from 16 PRBS7 frames
   * - Sampling margin at ss, model against transistors
     - not measured
     - 0.3 UI, 20 %
     - the margin bench is not built (signoff/pending)

Table 9 gives the project's own rows, from the design review of the first lane. The fine phase was
built after the whole run, so its two rows come from training runs at tt, ss and ff (commit 5067aea),
and the crossed pairings, whose transmit die is that of ss or ff, were not run.

.. list-table:: Table 9. Rows of the design review
   :header-rows: 1
   :widths: 34 22 18 26

   * - Row
     - Worst figure
     - Limit
     - Run
   * - Real chains at the logic's codes against the characterised unit delay (L1)
     - 0.296 ps (ss 0 C)
     - at most 0.3 ps
     - trim, nine conditions
   * - Ring residual after the count target (L6)
     - 0.245 ps (ss 105 C)
     - at most 0.3 ps
     - trim, nine conditions
   * - DAC sweep alone, reversals
     - 0
     - 0
     - sweep at tt
   * - Stop falls before rel (L7)
     - 41.4 ps (tt)
     - at least 0
     - lane, five pairings
   * - Capture against the window centre (L8)
     - -14.2 ps (tt); -9.4 (ff), -7.9 (tx_ff_rx_ss), +9.7 (ss), +7.0 (tx_ss_rx_ff)
     - -8 to +8 ps
     - lane, five pairings; on signoff/pending after three attempts
   * - Release after the end of D7 (S5)
     - 34.3 ps (tt)
     - at least 0
     - lane, five pairings
   * - Fine phase codes whose pilot launch does not come later than the code below (T2)
     - 0 (tt, ss, ff)
     - 0
     - training at tt, ss and ff, commit 5067aea
   * - Fine phase reach around code 8, the nearer of codes 0 and 15 (T2)
     - 15.5 ps (ss); 19.6 (tt), 24.4 (ff)
     - at least 15 ps
     - training at tt, ss and ff, commit 5067aea

Table 10 gives the lane at every pairing. The codes are those that the logic found in a clean
training on the model fitted in the same bench run. Frames are counted from the first settled
frame, 16 frames of 8 bits.

.. list-table:: Table 10. Transistor lane at every pairing (schematic, 128 PRBS7 bits each)
   :header-rows: 1

   * - Pairing
     - Codes TX, RX
     - Bit errors
     - Eye (mV)
     - pJ a bit
     - Capture offset (ps)
     - RX unit first, last (ps)
     - CPU s a UI
   * - tt
     - 34, 34
     - 0 of 128
     - 659
     - 0.153
     - -14.2
     - 125.0, 124.8
     - 3.35
   * - ss
     - 44, 44
     - 0 of 128
     - 486
     - 0.144
     - +9.7
     - 125.6, 125.6
     - 2.97
   * - ff
     - 23, 22
     - 0 of 128
     - 710
     - 0.160
     - -9.4
     - 126.1, 125.9
     - 3.43
   * - tx_ss_rx_ff
     - 44, 22
     - 0 of 128
     - 510
     - 0.141
     - +7.0
     - 126.2, 126.0
     - 3.10
   * - tx_ff_rx_ss
     - 23, 44
     - 0 of 128
     - 694
     - 0.166
     - -7.9
     - 125.6, 125.5
     - 3.32
   * - tt, 10 GBd
     - 58, 57
     - 0 of 128
     - 629
     - 0.157
     - +5.4
     - 101.0, 100.9
     - 2.55

Every lane settled by frame 2, and its references moved by under 0.08 mV over the counted frames.
Stop fell 40 to 59 ps before rel, release came 34 to 50 ps after the end of D7, and frz dipped 7.0
to 7.6 % of the supply. The clock lane took 0.32 to 0.39 pJ a word clock (0.003 pJ a payload bit),
with a delay of 89 to 154 ps and a duty cycle of 49.9 to 50.0 %.

Table 11 gives the trim at every condition. The codes are those that the logic's ring trims found
on the model built in the same run. Both dies sit at the same corner in these runs.

.. list-table:: Table 11. Trim (schematic)
   :header-rows: 1

   * - Condition
     - Code
     - Error (ps)
     - Step (ps)
     - Fastest, slowest (ps)
     - Ring residual (ps)
     - Chain match (ps)
     - Settle (clocks)
   * - tt 0 C
     - 33
     - 0.48
     - 1.43
     - 94.8, 175.1
     - 0.02
     - 0.13
     - 10.2
   * - tt 25 C
     - 34
     - 0.14
     - 1.42
     - 95.8, 175.1
     - 0.02
     - 0.10
     - 10.5
   * - tt 105 C
     - 35
     - 0.14
     - 1.38
     - 98.3, 174.5
     - 0.14
     - 0.09
     - 11.5
   * - ss 0 C
     - 42
     - 0.70
     - 1.37
     - 104.4, 189.7
     - 0.13
     - 0.30
     - 14.2
   * - ss 25 C
     - 43
     - 0.21
     - 1.35
     - 105.5, 189.2
     - 0.17
     - 0.27
     - 14.5
   * - ss 105 C
     - 44
     - 0.49
     - 1.26
     - 107.9, 187.2
     - 0.25
     - 0.19
     - 15.3
   * - ff 0 C
     - 23
     - 0.15
     - 1.43
     - 85.8, 158.0
     - 0.10
     - 0.25
     - 6.9
   * - ff 25 C
     - 23
     - 0.37
     - 1.42
     - 86.6, 158.2
     - 0.06
     - 0.26
     - 7.2
   * - ff 105 C
     - 24
     - 0.15
     - 1.40
     - 88.6, 158.2
     - 0.08
     - 0.25
     - 8.1

Settle is the word clocks after a one-code step until both references are within a tenth of a code
step, with the other sixteen lanes' load. At ss it comes close to the logic's 16 clocks.

Figure doc/channel_loss.png shows the channel's loss and crosstalk. doc/eye_tt.png and
doc/eye_ss.png show the victim's eye at the receive pad in the lane runs at tt and ss of the run
above (drawn by benches/plot_eye.py). doc/training_tt.png shows the model at tt: both rings'
half period against code, the window of each lane across the receive sweep, and both codes during
a clean training (drawn by model/plot_training.py from the tt training bench's parameter file and
the trace of the clean case).

The locked corners pair a slow die with high passives and hot, and a fast die with low passives
and cold. The specification lets process, supply, temperature and the 20 % passive spread cross
freely, so each block's shortest bench was also run once at four crossings outside CI, on the
schematic, at commit 4c1e812 of the circuits with one ngspice thread a run (signoff sim with --at).
Table 12 gives the outcome. X1 is ss at 0 C, X2 is ff at 105 C and 0.665 V on both dies, X3 is ss at
105 C with every resistor and capacitor at 0.8, and X4 is ff at 0 C with them at 1.2.

.. list-table:: Table 12. Crossed corners (schematic, outside CI)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Bench
     - X1 ss 0 C
     - X2 ff 105 C 0.665 V
     - X3 ss, passives 0.8
     - X4 ff, passives 1.2
   * - lane, 128 bits
     - 0 errors, eye 547 mV, offset +4.2 ps, codes 42
     - 0 errors, eye 637 mV, offset -4.8 ps, codes 16/15
     - 0 errors, eye 527 mV, offset +8.0 ps (missed)
     - 0 errors, eye 692 mV, offset -20.0 ps (missed), codes pinned at 63
   * - sweep (fastest, slowest)
     - 104.4, 189.7 ps
     - 84.3, 145.7 ps
     - 86.3, 137.6 ps (slow reach missed)
     - 125.5, 243.7 ps (fast reach missed)
   * - trim
     - as the ss 0 C rows of CI
     - every row met, error 0.13 ps
     - stops: no code brackets 138 ps
     - stops: no code brackets 125 ps
   * - supply step
     - as the ss 0 C row of CI
     - 2.82 %
     - 2.18 %
     - 11.0 % (missed)
   * - pulse, clock, driver, receiver
     - working
     - working
     - working
     - working
   * - deserialiser block
     - 128 bits, 0 errors
     - lost its first frame; 0 errors of 128 with the references held
     - 128 bits, 0 errors
     - lost its first frame; not rerun

The lane carried every bit at every crossing. Three cases fail. The bias current is a device voltage
over R1, so the unit delay scales with the resistor spread, and at X3 and X4 the 64 codes no longer
span 112 to 138 ps. At X4 the supply term overcompensates at the top code. The sampling offset,
already open at the locked corners, reaches +8.0 ps at X3 and -20.0 ps at X4. The deserialiser block
bench lost frames at X2 and X4 because the receive chain's reset state pulls the references by about
9 mV and the bench counted frames from the end of reset, while the logic waits 64 word clocks for the
bias. The bench now holds the references through reset, as the lane does, and carried 128 bits
without error at X2 (commit f72fbb9). The receiver deck takes
cap_tx alone at X3 and X4, because signoff refuses a parameter that the deck's own text never names,
and its feedback resistor scales with res_tx only inside rx_amp; the lane covers the receive die
there. The three failing cases stand on signoff/pending.

6. Changes from the published circuit
=====================================

The published WAFT serialiser linked blocks on one die in 0.18 um CMOS at 1.8 V ("Adaptive
Network-on-Chip with Wave-Front Train Serialization Scheme", section A). Table 13 lists each change
made here and the simulation or case that forced it.

.. list-table:: Table 13. Changes from the published circuit
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Forced by
   * - The two chains sit on different dies, each with its own bias block, 6-bit trim DAC and
       replica ring.
     - The dies take corners independently. At fixed references the unit delay needs vrefn of
       0.337 V at tt 25 C, 0.367 V at ss 0 C and 0.287 V at ff 105 C for 125 ps (unit block deck of
       the first lane), so each die must trim itself.
   * - Polarity is kept by position. The clear forces the alternating rest pattern, the tail of the
       transmit chain is a held unit, odd bits are loaded inverted, and the capture register
       restores true data.
     - Design review case R1 (three inversions a unit).
   * - The receive bits are sampled at STOP by flops on the latch nodes, clocked from stopb. The hold
       loop only freezes the chain before its clear.
     - Sampling on the hold loop resolved about 0.4 TU inside the unit and left 105 to 117 ps to the
       next pilot instead of 168 ps (deserialiser block deck). The capture clock through plain
       inverters sat 25 ps late at ss (design review L8).
   * - STOP sits 8.5 units beyond latch node 0, less the typical STOP-to-freeze delay, and detects
       the pilot's polarity.
     - Design review cases R2 and R5.
   * - The receive chain is cleared and re-armed every frame. Its release is timed by starved delay
       elements and held until stop has fallen.
     - Design review cases S5 and L7.
   * - Starving is spread over all three inversions of the delay element.
     - Design review case R8; pulse bench.
   * - Geometric trim DAC of about 1 % a code, and a current-subtraction reference with a supply term
       at 0.7 V.
     - Design review case R9; supply bench (5.76 % at ss 0 C without the supply term).
   * - EN low time from a starved delay element, tracking TU.
     - A trim error of a few picoseconds must never cut D7 short.
   * - Unterminated 42 ohm tapered driver and self-biased inverter receiver for the interposer.
     - Driver and receiver decks on the interposer model: a 50 ohm driver closed the slow eye to
       540 mV with both neighbours switching.
   * - A ten-unit replica ring on each die, closed by an extra stage, counted against the word clock
       and the forwarded clock.
     - Design review cases R4, R7 and L6.

7. CI budget
============

Table 14 is the CPU budget of CI, from the whole run of section 5 (.ci/run on a clean clone at commit
92cfbeb). The run took 37 minutes on 8 cores, with every core busy for the first 27 minutes (the
benches) and fewer during the planted faults, and 158 CPU minutes in all by the sum of each run's
printed cpu_s. Each ngspice run used one thread. A run of the same circuits and benches at commit
88b4b98, before the benches' decks were built die by die in place of two filters, gave the same
figures to the last digit and took 165 CPU minutes.

.. list-table:: Table 14. CI budget (whole run, 8 cores busy)
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run
     - CPU minutes
   * - lane (five pairings and 10 GBd at tt)
     - 6
     - 652 to 829
     - 76.2
   * - trim (tt, ss, ff at 0, 25 and 105 C)
     - 9
     - 238 to 290
     - 39.0
   * - training (five pairings)
     - 5
     - 177 to 185
     - 15.1
   * - supply (ss at 0 and 105 C), sweep, logic, channel (the deck prints no CPU)
     - 5
     - 45 to 188
     - 8.5
   * - fault stop-tap-early (training at five pairings)
     - 5
     - 161 to 233
     - 16.7
   * - fault logic-slip (logic) and dac-weight (sweep)
     - 2
     - 95 and 43
     - 2.3
   * - total
     - 32
     - 
     - 158

The run is within the limit of 200 CPU minutes, and on a 2-core machine it would take about
80 minutes against CI's 120. The last whole run before this work (commit f6672c8) took 269 CPU
minutes. The logic's cases fell from about 420 CPU s to 94 to 101 in every training run, because
the model now takes every lane of a word clock in one batch (6 to 8 ms a word clock against 67,
typical model timed by hand). The trim bench fell by a third, its runs ending once their last timed
crossing is past, and the characterisation from about 95 to 140 CPU s a run to 75 to 85. The
transistor lane itself still costs 2.55 to 3.43 CPU s a UI at a 2.25 ps step, against the plan's
1.5, and is now half of the budget. The margin bench, when built, must fit in the 42 CPU minutes
left.

8. Open items
=============

Every row and part not yet met or built stands on signoff/pending with its reason, and CI prints
that list. The margin bench, the mismatch draws, the wire-doubling study and the logic's flow are
not built. The sampling offset row of the design review is not met after three attempts, and the
lane costs more CPU a UI than planned. Three cases found at
the crossed corners of section 5 stand open: the trim range against the resistor spread, the supply
step with fast devices and high resistors, and the sampling offset there.
