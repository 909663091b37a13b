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
is charged a sixteenth of the bias block's energy and of the clock lane's. The bias core sets a
current I1 = VGS(MN1)/R1 from a 32-fin rvt device, the flavour of the starving devices. A pair of
slvt devices on a tail of 0.64 I1 compares 0.57 VDD, from a resistor divider, with VGS(MN1) and
steers its share away from the DAC's input, so the input falls by about 2 % for each 1 % rise of the
supply and the trimmed unit delay stays flat against supply ("Adaptive Network-on-Chip with
Wave-Front Train Serialization Scheme", section B). The steered share is a fraction of I1, so the
slope holds across the resistor spread, and it is largest at ss, where the units are most sensitive
to supply. The 64 codes then span 112 to 138 ps at every crossing of process, temperature and
passive spread that was run (Table 12).

The precharge unit, whose release launches the pilot, takes its select from a fine phase delay
(ser_phase) set by phase[3:0], with phase3 the most significant bit. A higher code releases the
precharge unit later, so the pilot leaves later against D0 to D7 and every bit is sampled later. The
delay is a ramp starved on VREFN, on which bit k of the code switches 2^k equal load segments, so a
step follows the trimmed unit. The ramp starts when the boost window closes (en_boost). Load starts
on the word-clock edge, well before the pilot node falls. A later pilot takes its time from the
pilot's own slot, so the late end of the range is bounded by the narrowest pilot that the receive
chain still carries. Every bench ties the pins to code 8, and the lane bench takes the code as an
argument of its deck. Every characterisation runs sixteen copies of the delay from one edge, each
driving a precharge unit, and launches the serialiser's own pilot at codes 0 and 15. The model takes
each code's pilot launch against code 8 from the copies, with the codes on each side of code 8
scaled so that the end code lands where the serialiser puts it. In the copies the precharge unit's
pilot input sits at the rail, and they reached about 6 % less far on each side than the serialiser
(characterisation of the lane bench at ff, commit cb923cb, schematic).

The replica ring holds ten units loaded exactly as the chain units. Its odd inversion is an extra
stage (ring_close) between unit 0's mux and its delay element, and ring_en acts through unit 0's mux.
Its starving gates sit on the die's references, as the chains' do, because switches in that path ran
its units up to 0.7 % slower than the chains. With ring_en low unit 0's mux selects vss and boost is
on, so the ring stops, and its one-fin bleeders draw 51 uA at tt 25 C (clock bench), about 0.7 fJ a
payload bit for both rings. The ring's half period is ten units plus a residual, which the logic's
count target takes out.

The line driver (tx_drv) is an unterminated chain of four inverters from sout to the pad. Table 3
gives its stages. The first stage keeps a light load on sout, the starved output of the precharge
unit. The output stage is 40 ohm at mid-swing at tt on both sides, the low end of its 40 to 60 ohm
range, because a slow die raises it by about 1.45 times against a line of 44 ohm. The pull-up is
slvt, because an rvt pull-up loses more of its drive than the rvt pull-down at ss and 105 C. The
third stage is skewed toward the falling pad front, so that the rise and fall delays match at tt
and ss.

.. list-table:: Table 3. Stages of tx_drv
   :header-rows: 1

   * - Stage
     - Output
     - pfet fins
     - nfet fins
     - Devices
   * - 1
     - a
     - 5
     - 4
     - rvt
   * - 2
     - b
     - 20
     - 16
     - rvt
   * - 3
     - c
     - 92
     - 52
     - rvt
   * - 4
     - pad
     - 255
     - 273
     - slvt pfet, rvt nfet

The driver deck (benches/blocks/driver.sp) feeds the driver from a 200 ohm source with 20 ps edges
and loads it with the transmit pad, the interposer line, the receive pad and a receiver. Both
neighbours are held at 0 by 50 ohm over 16 PRBS7 frames, over which the eye is taken at the receive
pad. The one-UI pulse is the first pilot of the stimulus, which follows the idle line and is
followed by six zeros, and its width is taken between the half-supply crossings at the receive pad.
The row driver_pulse_width holds that width at 120 to 130 ps at every corner. A lone one after the
frames is measured the same way with both neighbours switching against it, their 20 ps edges placed
at its fronts at the transmit pad. Table 4 gives the deck at every corner (schematic, commit
ce738ac).

.. list-table:: Table 4. Driver deck (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tx_ss_rx_ff
     - tx_ff_rx_ss
   * - Output resistance at mid-swing, up and down (ohm)
     - 40.1, 40.2
     - 58.3, 57.4
     - 29.6, 29.5
     - 58.3, 57.4
     - 29.6, 29.5
   * - Output resistance 20 mV from the rail, up and down (ohm)
     - 25.8, 21.6
     - 38.1, 30.9
     - 19.8, 16.8
     - 38.1, 30.9
     - 19.8, 16.8
   * - One-UI width at the receive pad (ps)
     - 124.3
     - 122.2
     - 123.8
     - 123.4
     - 123.8
   * - One-UI peak at the receive pad (% of supply)
     - 100.8
     - 98.4
     - 111.2
     - 99.3
     - 108.5
   * - One-UI width, both neighbours against it (ps)
     - 123.7
     - 118.6
     - 123.6
     - 120.5
     - 123.5
   * - One-UI peak, both neighbours against it (% of supply)
     - 100.2
     - 95.0
     - 101.3
     - 96.5
     - 101.1
   * - Pad eye, neighbours quiet (mV)
     - 699
     - 651
     - 733
     - 657
     - 734
   * - Driver energy a frame (pJ)
     - 0.909
     - 0.853
     - 0.927
     - 0.797
     - 1.013

The rvt output stage that this replaces (334 and 264 fins, 42 ohm at tt) gave 63.3 and 59.3 ohm at
ss. With it the same deck gave one-UI widths of 125.9, 121.6, 125.5, 123.4 and 125.6 ps in the
order of Table 4, and 125.3, 117.1, 125.5, 119.3 and 125.5 ps with both neighbours against the
pulse (circuits of commit e57a70f). Table 5 gives the transistor lane with this driver at every
pairing and at 10 GBd (circuits of commit 4714461), beside the figures of the whole CI run at
92cfbeb in Table 14. Rise and fall are the driver's delays to the transmit pad in the
characterisation's isolated fronts of the same run, and CPU s is the whole bench run as it prints
it. The clock lane's driver is the same cell. In the clock bench at tt the word clock's delay to the
receive die is 112.9 ps rising and 110.6 ps falling, with a duty cycle of 49.8 % (circuits of
commit 4714461).

.. list-table:: Table 5. Transistor lane with this driver (schematic, 128 PRBS7 bits each)
   :header-rows: 1

   * - Pairing
     - Bit errors
     - Eye (mV)
     - pJ a bit
     - Capture offset (ps)
     - Rise, fall (ps)
     - CPU s
   * - tt
     - 0 of 128
     - 659
     - 0.153
     - -12.8
     - 42.8, 42.3
     - 756
   * - ss
     - 0 of 128
     - 513
     - 0.145
     - +7.6
     - 70.2, 70.6
     - 503
   * - ff
     - 0 of 128
     - 708
     - 0.159
     - -7.7
     - 32.3, 31.1
     - 584
   * - tx_ss_rx_ff
     - 0 of 128
     - 537
     - 0.142
     - +5.4
     - 69.6, 70.0
     - 784
   * - tx_ff_rx_ss
     - 0 of 128
     - 693
     - 0.166
     - -6.1
     - 32.3, 31.1
     - 596
   * - tt, 10 GBd
     - 0 of 128
     - 629
     - 0.157
     - -4.5
     - 42.8, 42.3
     - 513

With the rvt output stage the lane at tx_ss_rx_ff gave an eye of 510 mV, a capture offset of +7.0 ps
and rise and fall of 79.5 and 77.0 ps (circuits of commit 5ce4dc1, 128 bits, 0 errors).

3. Logic
========

The logic is SystemVerilog in rtl/, one module a file, on the word clock. orpwaft_tx_top sits on the
transmit die and orpwaft_rx_top on the receive die, where the sequencer runs. Writes to the transmit
die cross a sideband modelled as a register path of 8 word clocks. Table 6 lists the ports of the
transmit die's top.

.. list-table:: Table 6. Ports of orpwaft_tx_top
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
     - 17
     - sideband from the receive die: valid, command[3:0], payload[11:0]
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
     - frames sent. The serialiser has no enable pin (Table 2) and launches a frame on every rising
       word-clock edge that reaches it, so frame_en_o must gate the word clock of every serialiser;
       it changes on the falling edge, while the clock is low, so an AND gate on the word clock does
       not glitch. Low then holds the lines idle. Left unconnected, with the word clock running into
       the serialisers, the lines carry all-zero words in idle; the align step then reads a zero
       word where it requires the marker and repeats until its time-out, so training never reaches
       mission mode
   * - phase_o
     - out
     - 4
     - sampling phase code to the serialisers' phase0 to phase3 pins (reset value 8); a higher code
       launches the pilot later against D0 to D7
   * - bias_en_o, code_o
     - out
     - 1, 6
     - bias enable, DAC code (a higher code is faster). bias_en_o low does not power the bias
       block down: the block runs, whether the enable fell after start-up or was low from power-up,
       and draws more supply current than when enabled, with its references off their trimmed
       values toward faster units. When bias_en_o rises the references settle inside the bias phase
       of Table 9
   * - ring_en_o, ring_i
     - out, in
     - 1, 1
     - ring enable and ring output

Table 7 lists the ports of the receive die's top. It runs on the forwarded clock.

.. list-table:: Table 7. Ports of orpwaft_rx_top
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
     - 17, 19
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
     - bias, DAC code and ring of the receive die; bias_en_o low does not power the bias block
       down (Table 6)
   * - data_o, data_valid_o
     - out
     - 16 x 8, 1
     - payload of the logical lanes after repair
   * - done_o, trained_o
     - out
     - 1, 1
     - training ended, and ended in mission mode

Table 8 is the register map. Registers are 16 bits wide and read-write unless marked.

.. list-table:: Table 8. Registers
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
     - [3:0] phase (0 idle, 1 bias, 2 trim, 3 sweep, 4 classify, 5 align, 6 mission, 7 failed,
       8 sample), [4] done, [5] trained, [6] repaired, [7] unrepairable, [8] calibration failure,
       [9] time-out, [13:10] phase that timed out
   * - 0x02, 0x03, 0x04
     - TX_CODE, RX_RING_CODE, RX_CODE (read only)
     - [5:0]
   * - 0x05, 0x06
     - WINDOW_FIRST, WINDOW_WIDTH (read only)
     - first code of the window; [5:0] width, [12:8] lanes passing at the chosen level
   * - 0x07
     - LANE_MAP (read only)
     - [4:0] failed lane, [5] repair. A failed spare reads lane 16 with repair clear.
   * - 0x08, 0x09
     - FAILED_LOW, FAILED_HIGH (read only)
     - failed-lane mask, lanes 0 to 15 and lane 16
   * - 0x0A, 0x0B
     - TX_RING_COUNT, RX_RING_COUNT (read only)
     - last count over 512 word clocks
   * - 0x0C
     - ALIGN_ATTEMPTS (read only)
     - [3:0], alignments since start, realignments after a slip included
   * - 0x0D
     - ALERTS (read only, sticky, cleared by start)
     - [0] slip, [1] transmit trim at code 0 or 63 or out of tolerance, [2] receive trim likewise,
       [3] spare failed, [8:4] lane of the last slip
   * - 0x0E
     - SAMPLE_PHASE (read only)
     - [3:0] sampling phase code (8), [8:4] codes that pass at the slow receive code (the last
       passing code plus one), [13:9] first code that passes at the fast receive code (16 for none)
   * - 0x10 to 0x20
     - ERROR_COUNT of lanes 0 to 16 (read only)
     - bit errors in 16 frames at the operating code and phase, saturating
   * - 0x28 to 0x2E
     - LIMIT of bias, trim, sweep, classify, align, retrim, sample
     - time-outs in word clocks (128, 3072, 1024, 256, 512, 1024, 512)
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

Training runs the phases of Table 9 from a write of start, which is taken in idle, failed and
mission. The counts are those of the clean case in the logic cases (Icarus, typical model, commit
e1e9123).

.. list-table:: Table 9. Training sequence
   :header-rows: 1
   :widths: 16 54 30

   * - Phase
     - Action
     - Word clocks
   * - bias
     - abort of any trim job on the transmit die, lines idle, sampling phase code 8, bias enable,
       settling of the references (bias_en_o low before this phase does not power the bias block
       down; Table 6)
     - 64
   * - trim
     - both rings at once: four coarse decisions of 128 clocks, two fine decisions and two neighbour
       checks of 512, 16 clocks of settling before every count
     - 2706
   * - sweep
     - receive code over 17 distinct codes, the ring code +-8 slid inside 0 to 63: 16 settling clocks
       and 16 PRBS7 frames a code, a 17-bit pass mask a code, window and centre, a check at the centre
     - 615
   * - classify
     - failed lanes at the centre: none, one repaired onto the spare, or two or more unrepairable;
       the ring code stays the operating code where the window holds it, else the centre is loaded
     - 1
   * - sample
     - at the operating code less 4, the last phase code that passes, and at the operating code
       plus 4, the first, each found by halving (a phase command and 16 PRBS7 frames of the lanes
       in use counted from 18 clocks after it, 35 clocks a step), 16 settling clocks at each receive
       code; their mean, rounded up, sent and checked once more at the operating code
     - 365
   * - align
     - lines idle, every deserialiser and retimer held, all lanes restarted on one frame, cross-lane
       marker checked
     - 40 a try
   * - mission
     - payload, both rings counted every 4096 clocks with each code stepped by one, and slips
       watched
     -
   * - total
     - start to trained
     - 3792 (limit 4096)

The common read pointer is started by the first lane in use that is written, so a failed lane that
strobes without frames cannot start it.

The receive unit matches the transmit unit at the ring code, so the bits carry no tilt there, and
the ring code is kept as the operating code. The sampling window at that code is about 90 ps wide
on the model, far wider than the phase range, so its edges are found four receive codes either
side, where they come within reach. A receive code lower by four samples every bit later (about
24 ps in the mean and 40 ps at D7), and the last phase code that passes there marks the window's
late edge. Four codes higher, the first phase code that passes marks its early edge. Both codes
stand the same distance from the operating code, so the mean of the two marks centres the window
there. A code that never passes counts as -1 at the slow side and 16 at the fast side, so a side
without an edge in reach leaves the search near the middle code. The first frames of a phase
command reach the checkers 14 clocks after it in the logic bench.

Calibration fails when no lane passes at any code or a ring trim ends out of tolerance. A weak lane
that narrows the common window below 4 codes is treated as failed. A failed spare leaves the data
lanes as they are and sets the spare bit of ALERTS, and a failed spare with a failed data lane is
unrepairable. Each phase has a time-out.

In mission mode each lane's write pointer is brought into the word clock Gray-coded, and its
distance to the read pointer is taken 4 clocks after the lanes enter mission mode. A distance that
differs on a lane in use for 4 clocks in a row is a slip (a strobe dropped or added). It sets the
slip bit and the lane in ALERTS, aborts a retrim in flight on both dies and realigns every lane.
The 4-clock filter keeps a strobe that lands at a clock edge from raising a slip. A ring trim or
retrim that leaves a die at code 0 or 63, or a ring trim that ends out of tolerance, sets that
die's trim bit in ALERTS. The bit is a warning only, and the link stays trained.

4. Link model
=============

The link model (model/) is bit-by-bit Python. It places every edge of every frame from the unit
delay against code on each die, each slot's launch against the pilot, the driver's and receiver's
delays and edges, the channel's step response and the crosstalk shift a neighbour edge. In the
receive chain the pilot and the data cross their own units, unit 0 (driven by the receiver) apart
from the rest, and each bit is taken by its flop through its node's tap on a clock that follows
STOP. Each of these is measured by block runs at the same corner in the same bench run
(benches/characterise.py), or by the trim sweep in the trim bench. Lane-to-lane skew comes from a
mismatch of 1.65 ps a unit (12 mV over the square root of 32 fins) drawn with a fixed seed.

The error-rate estimate is a dual-Dirac extrapolation. It assumes random jitter of 1 ps rms an
edge, pad noise of 3 mV rms and periodic jitter of 4 ps peak to peak, none of which ngspice's
silent devices simulate. Data-dependent jitter comes from the 16-frame PRBS7 pattern with both
neighbours switching. Table 10 gives the fitted figures at each pairing (training bench in the CI run
of section 5, block runs on the schematic).

.. list-table:: Table 10. Fitted model figures (training bench)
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
   * - Receive pilot unit, one-UI train unit (ps) *
     - 124.95, 124.64
     - 125.58, 125.09
     - 124.96, 124.67
     - 124.96, 124.57
     - 125.55, 125.15
   * - Unit 0 against the rest, pilot and train (ps) *
     - -5.4, -7.8
     - -5.1, -6.5
     - -4.1, -7.4
     - -4.4, -7.2
     - -4.3, -6.4
   * - STOP to the flops' clock (ps) *
     - 13.0
     - 18.1
     - 10.1
     - 10.0
     - 18.2
   * - Tap delay, node 0 and nodes 1 to 7 (ps) *
     - 7.5, 17.3
     - 10.8, 19.4
     - 6.0, 15.3
     - 6.1, 15.3
     - 10.6, 19.4
   * - Launch of D0 and of the precharge front against the pilot (ps) *
     - +1.6, -0.4
     - +2.7, -2.8
     - +3.8, +1.8
     - +0.4, -3.4
     - +3.8, +1.9
   * - Edge after a one-UI run at the transmit pad (ps) *
     - -1.1
     - -11.4
     - -1.7
     - -6.5
     - -1.4

Rows marked * come from the characterisation of the training bench at commit 556809f, at each
pairing's fitted codes. The train and pilot
units are taken as ratios to the characterised unit delay of the receive die, so that they follow the
code. Capture is clocked from stopb, so it leads STOP by about a picosecond, and the flops' own clock
follows 10 to 18 ps after STOP. The STOP position rows from the CI run count the pilot's travel along
nodes 0 to 6 in a run from a cold start, whose units ran 131.6 to 143.6 ps. It is now counted in the
pilot's own units from node 1, on top of its unit 0, in a run from the die's operating point, and
reads 8.44 to 8.50 units. Where that operating point fails, as at ff, the run starts from zeros
with the references and reset held for 2.4 ns. The model's margin here is the worst of 17 lanes with
the model's own mismatch. Every characterisation also measures the receive chain's narrowest pulse
at node 0 (pulse_min_s) and the capture flop's setup and hold at its d pin against its own clock
(setup_s, hold_s). The model loses a frame that holds a narrower pulse, and its margin takes the
setup on the late side and the hold on the early side. The logic's frames keep the plan's symmetric
aperture of 8 ps, on which its phase search centres the window. The margin bench compares a nominal
lane of the model with the transistors (Table 20).

5. Results
==========

Every figure in this section comes from one whole signoff run of a clean clone (.ci/run at commit
92cfbeb) on the schematic with ngspice 45 and the ASAP7 models, or from the link model where it says
so. Transistor runs state their bit count, and no error rate is claimed from them. Table 11 gives
the rows of the specification.

.. list-table:: Table 11. Rows of the specification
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
   * - Sampling margin at ss after trim, nominal and four mismatch seeds
     - 0.405 UI (seed 3)
     - at least 0.3 UI
     - margin at ss, seeds 0 to 4, whole run at commit 5a673bf, schematic
   * - Model margin against the transistors, every pairing
     - 11.8 % (ss); 0.4 to 4.7 % at the other pairings
     - within 20 %
     - margin, five pairings, whole run at commit 5a673bf, model and schematic

Table 12 gives the project's own rows, from the design reviews of the first lane and of the
trained lane. The two sampling rows come from lanes on the logic's codes, the others from the whole
run of this section. Table 13 gives those lanes (schematic, 128 PRBS7 bits each, no errors) beside
the model of commit 556809f at the same codes. The lanes at tt and tx_ss_rx_ff ran at commit 428b2a4
and the one at tx_ff_rx_ss at 3c6016e, and the characterisation of 556809f trains the same codes
there. The lanes at ss and ff ran at 556809f. The lane bench itself did not change between them. The fine phase was
built after the whole run, so its two rows come from training runs at tt, ss and ff (commit
5067aea), and the crossed pairings, whose transmit die is that of ss or ff, were not run.

.. list-table:: Table 12. Rows of the design review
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
   * - Each flop's clock against the centre of its bit's window at its d pin (L8, T4)
     - +6.8 ps (ss, D7) at worst; met at every pairing and at 10 GBd
     - -8 to +8 ps
     - lane, five pairings and 10 GBd, 128 bits each, commit cb923cb
   * - Least-squares tilt of the flops' offsets across D0 to D7 (T1)
     - -0.38 ps a bit at worst (ff); met at every pairing and at 10 GBd
     - -0.5 to +0.5 ps a bit
     - lane, five pairings and 10 GBd, 128 bits each, commit cb923cb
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
   * - Narrowest lone bit at node 0 above the chain's pulse limit (M5)
     - 18.9 ps (tx_ss_rx_ff); 19.0 (ss), 19.3 (tx_ff_rx_ss), 25.3 (ff), 25.7 (tt)
     - at least 10 ps
     - lane, five pairings, 128 bits each, whole run at commit 5a673bf

.. list-table:: Table 13. Sampling at the flops, lane against model
   :header-rows: 1

   * - Pairing
     - Codes TX, RX, phase
     - Offsets D0 to D7 (ps)
     - Tilt (ps a bit)
     - Mean (ps)
     - Model tilt, mean
   * - tt
     - 34, 34, 8
     - +3.3, -1.6, -1.2, -1.5, -2.1, -2.3, -3.0, +2.5
     - -0.19
     - -0.7
     - -0.25, -0.5
   * - ss
     - 46, 46, 10
     - +2.9, -0.3, +2.2, +0.9, +0.7, +0.4, -2.0, +6.8
     - +0.16
     - +1.4
     - -0.13, -1.4
   * - ff
     - 21, 21, 6
     - +4.5, -1.9, -1.4, -1.7, -2.3, -3.0, -3.2, +1.6
     - -0.38
     - -0.9
     - -0.18, +1.6
   * - tx_ss_rx_ff
     - 46, 21, 15
     - +6.6, +1.6, +2.5, +0.7, +0.4, +1.1, -2.3, +6.1
     - -0.33
     - +2.1
     - -0.17, +0.1
   * - tx_ff_rx_ss
     - 21, 46, 3
     - +3.4, -2.7, -2.0, -1.1, -1.9, -1.7, -1.9, +2.9
     - +0.00
     - -0.6
     - -0.09, +0.3
   * - tt, 10 GBd
     - 58, 58, 11
     - +3.1, +0.9, +1.6, +1.3, +0.8, +0.5, -0.3, +4.7
     - +0.02
     - +1.6
     - +0.00, +1.0

Every row ran the lane bench (schematic) by signoff sim at commit cb923cb, on the codes that the logic found
on the model fitted in the same bench run. The ring code is the operating receive code, so the
bits carry no tilt on the lane, and the fine phase centres the model's window. The model follows
the lane's mean offset within 2.9 ps at every point. At tx_ss_rx_ff the search found no window edge
within the phase range four receive codes either side and took code 15. D0 and D7 sit 2 to 6 ps
later than the middle bits.

Table 14 gives the lane at every pairing, from the whole run at commit 3fd9b9b. The codes are
those that the logic found in a clean training on the model fitted in the same bench run, the fine
phase included. Frames are counted from the first settled frame, 16 frames of 8 bits. The offset is
read at each flop's input against its own clock, and the model's figures at the same codes stand
beside the lane's.

.. list-table:: Table 14. Transistor lane at every pairing (schematic, 128 PRBS7 bits each)
   :header-rows: 1

   * - Pairing
     - Codes TX, RX, phase
     - Bit errors
     - Eye (mV)
     - pJ a bit
     - Offset at the flops (ps)
     - Tilt (ps a bit)
     - Model offset, tilt
     - CPU s a UI
   * - tt
     - 34, 34, 8
     - 0 of 128
     - 660
     - 0.153
     - +3.3
     - -0.19
     - -1.5, -0.25
     - 3.12
   * - ss
     - 46, 46, 10
     - 0 of 128
     - 516
     - 0.145
     - +6.8
     - +0.16
     - -4.0, -0.13
     - 2.91
   * - ff
     - 21, 21, 6
     - 0 of 128
     - 702
     - 0.160
     - +4.5
     - -0.38
     - +2.9, -0.18
     - 3.48
   * - tx_ss_rx_ff
     - 46, 21, 15
     - 0 of 128
     - 576
     - 0.142
     - +6.6
     - -0.33
     - -2.9, -0.17
     - 3.11
   * - tx_ff_rx_ss
     - 21, 46, 3
     - 0 of 128
     - 695
     - 0.166
     - +3.4
     - +0.00
     - +1.0, -0.09
     - 3.26
   * - tt, 10 GBd
     - 58, 58, 11
     - 0 of 128
     - 630
     - 0.157
     - +4.7
     - +0.02
     - +2.1, +0.00
     - 2.50

In the same runs stop fell 40 to 58 ps before rel, release came 36 to 49 ps after the end of D7, and
frz dipped 7.0 to 7.7 % of the supply. The clock lane had a delay of 89 to 151 ps and a duty cycle of
49.7 to 49.9 %.

Table 15 gives the trim at every condition. The codes are those that the logic's ring trims found
on the model built in the same run. Both dies sit at the same corner in these runs.

.. list-table:: Table 15. Trim (schematic)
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

The chain match of Table 15 times the receive chain on its pilot, which passes units at rest. The
trim bench now times it on the data fronts behind the pilot, as the characterised unit is a
train's, and reads 0.02 to 0.39 ps at the nine conditions (trim bench alone, commit a54c91f, design
notes, section 1.16).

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
Table 16 gives the outcome. X1 is ss at 0 C, X2 is ff at 105 C and 0.665 V on both dies, X3 is ss at
105 C with every resistor and capacitor at 0.8, and X4 is ff at 0 C with them at 1.2. The lane,
sweep, trim and supply rows were run again on the steering bias at commit fe8a291 (trim bench fix 4ec4cc8),
and X5, ff at 105 C with every resistor and capacitor at 1.2, shares X4's column there. The X3 and
X4 lane cells come from the lane bench at commit 772ca5c (X3) and 4fb85c4 (X4), with the fine phase
search and the 40 ohm driver, and again with the model's refit at commit 4a87078, which gave the
same codes and figures. The X1 and X2 lane cells, the X2 trim cell and every other row are
from the earlier bias.

.. list-table:: Table 16. Crossed corners (schematic, outside CI)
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
     - 0 errors, eye 555 mV, offset +6.0 ps, tilt +0.09 ps a bit, codes 17, 17, phase 10
     - 0 errors, eye 692 mV, offset +5.2 ps, tilt -0.38 ps a bit, codes 46, 46, phase 6
   * - sweep (fastest, slowest)
     - 104.2, 189.2 ps (trim bench)
     - 83.6, 144.2 ps
     - 89.7, 145.8 ps
     - 106.0, 201.1 ps; X5 98.3, 178.8 ps
   * - trim
     - code 42, error 0.40 ps, chain match 0.302 ps (missed by 0.002 ps)
     - every row met, error 0.13 ps
     - code 17, error 0.49 ps, every row met
     - code 46, error 0.22 ps, every row met; X5 code 36, error 0.61 ps, every row met
   * - supply step
     - 1.41 %
     - 0.50 %
     - 1.70 %
     - 1.83 %; X5 2.16 %
   * - pulse, clock, driver, receiver
     - working
     - working
     - working
     - working
   * - driver deck, one-UI width alone and against both neighbours (commit ce738ac)
     - 124.9, 122.4 ps
     - 124.2, 123.9 ps
     - 123.8, 121.8 ps
     - 124.0, 123.7 ps
   * - deserialiser block
     - 128 bits, 0 errors
     - lost its first frame; 0 errors of 128 with the references held
     - 128 bits, 0 errors
     - lost its first frame; not rerun

The lane carried every bit at every crossing. With the earlier bias the 64 codes did not span 112 to
138 ps at X3 and X4, and the supply step at X4 was 11.0 %, because its supply term was a subtraction
through a resistor whose slope did not follow the current (design notes, section 1.13). The
steering bias spans the range and holds the supply step under 2.2 % at every crossing run. The
sampling offset was -9.2 ps at X3 and -9.1 ps at X4 on it before the fine phase search, against
+8.0 and -20.0 ps (codes pinned at 63) with the earlier bias, and is +6.0 and +5.2 ps with the
search. At X3 the characterisation first stopped on the 40 ohm driver, because the transmit pad
rests at half the swing for a round trip of the line there and a neighbour's opposite edge crossed
it back, so the pads are now timed at the isolated edges alone (design notes, section 1.11). The deserialiser block
bench lost frames at X2 and X4 because the receive chain's reset state pulls the references by about
9 mV and the bench counted frames from the end of reset, while the logic waits 64 word clocks for the
bias. The bench now holds the references through reset, as the lane does, and carried 128 bits
without error at X2 (commit f72fbb9). The receiver deck takes
cap_tx alone at X3 and X4, because signoff refuses a parameter that the deck's own text never names,
and its feedback resistor scales with res_tx only inside rx_amp; the lane covers the receive die
there. The driver deck takes cap_tx and cap_rx alone at X3 and X4 for the same reason, because it
holds no resistor of either die. The three failing cases stand on signoff/pending.

Sampling margin
---------------

The margin is the data-to-pilot delay, early plus late, that keeps 16 PRBS7 frames free of error
after trim, at the codes and sampling phase that the logic found on the model in the same bench run.
The margin bench (benches/margin.py) runs the receive die, its bias block and the transistor driver
in ngspice, with the channel and both neighbours switching as in the lane. The driver's input is a
bench source that replays the serialiser's own output: the transmit die runs four frames at the
trained code and phase, with its references held at their bias point, and each slot boundary's
front is timed against the pilot for both directions, with the shift of a front that ends a longer
run (1.6 to 1.9 ps at tt) and each direction's edge. A fourth frame is predicted from the table and
its worst residual printed (0.5 ps at tt). The delay is added at the source to every front behind
the pilot, precharge included, and read at the receive pad as the mean move of the data fronts
against the pilot in the frames that the warm-up also carries undelayed. The replayed stimulus and
the delay are the bench's, not a control of the product.

The edges are found on the transistors while the run goes. The run pauses before every frame, reads
the words captured so far and sets the next frame's sources, so one run carries a whole point. After
a warm-up of two frames, each side is searched in turn, the early side first. The whole pattern of
16 PRBS7 frames runs first at the model's edge. Where it fails, it retreats by 1.4 ps twice and then
doubles the step. Where it passes, a probe looks 1.4 ps beyond it, and the whole pattern follows to
any delay where a probe passed, the step doubling with every pattern that passes further out. A probe
is the model's worst frame at its delay, with every frame within 1.5 ps of it in the model (three at
most), and every frame that has failed a whole pattern on that side, those first. A frame can pass
alone and fail inside the pattern, so once a whole pattern has failed beyond the last that passed,
the gap between them is halved with whole patterns alone. A side is done once a whole pattern passes
with a failure no more than 1.4 ps beyond it on the delays set. The margin is the sum of the two
delays at which the whole pattern passed. A frame's fronts move at the pad by its words and its
neighbours' as well as by the delay (a probe set 37.1 ps late at ss moved its fronts 29 to 35 ps),
so both delays of a side are read at the pad scale of its passing pattern, whose frames 0 and 1 the
warm-up also carries undelayed.

Every group is followed by a filler frame at no delay. A group counts only where the frame before it
was captured without error, and it fails where one of its frames or the frame after it came wrong,
so a delay that spoils the next frame counts against the delay. A pilot that dies in the chain leaves
it uncleared, and with the same frame repeated the chain kept strobing on the wrong front for good
(design notes, section 1.21). So where a frame was not captured at all, or a filler came wrong, the
receive die is reset from 0.6 ns before a later frame's word-clock edge until 80 ps before that
frame's pilot reaches node 0, as the logic resets it between its own tests, and the next group
waits for that frame. Each error is printed with its frame and bit; the fillers' errors, those of
the frames cut by a reset included, came to 8 to 54 bits a point in the whole run below.

The model's edges come from the characterisation of the same bench run. Its narrowest pulse at node
0 (pulse_min_s) comes from a chain of the receiver and nine units with STOP on node 8, and the model
loses any frame that holds a narrower pulse (design notes, section 1.19). Its late edge takes the
capture flop's setup time and its early edge the hold time, both measured at the flop's d pin against
its own clock in the same characterisation (design notes, section 1.20).

Mismatch is drawn on the receive die from mismatch_seed with numpy's default generator, sigma
12 mV over the square root of the fin count, on 641 devices (bias block 102, receiver 4,
deserialiser 535). The unit chains, rings, pulse chain and capture flops of the characterisation,
the slice load and the transmit die stay nominal, so the model's pulse limit, setup and hold are
the nominal die's at every seed.

Table 20 gives the bench at every point of the whole run at commit 5a673bf (clean clone, 8 cores,
schematic, 128 PRBS7 bits in each whole pattern), written from the figures that run printed. Each
side's pass and fail are the delays read at the pad, 1.4 ps apart on the delays set. The pulse limit
is the characterisation's chain, and the pilots that fired and died are the narrowest and widest at
node 0 in the run's own early groups where D0 is 0. The model's error is taken against the middle of
the two brackets, with the half-width of the brackets as a share of the margin in parentheses. The
warm-up carried its 16 bits without error at every point.

.. list-table:: Table 20. Margin bench (schematic, 128 PRBS7 bits a whole pattern)
   :header-rows: 1

   * - Point
     - Codes TX, RX, phase
     - Pulse limit, pilot fired, died (ps)
     - Early pass, fail (ps)
     - Late pass, fail (ps)
     - Margin (UI)
     - Model (UI)
     - Model error
     - Frames, resets
     - CPU s
   * - ss, seed 0
     - 46, 46, 10
     - 97.8; 99.9, none
     - 23.3, 24.7
     - 37.4, 38.9
     - 0.485
     - 0.438
     - -11.8 % (± 2.0)
     - 109, 1
     - 776
   * - ss, seed 1
     - 46, 42, 8
     - 98.2; 105.8, 107.6
     - 21.7, 23.1
     - 33.9, 35.3
     - 0.444
     - 0.498
     - +9.3 % (± 2.7)
     - 84, 4
     - 610
   * - ss, seed 2
     - 46, 43, 8
     - 97.8; 101.9, none
     - 26.6, 28.0
     - 35.0, 36.5
     - 0.493
     - 0.462
     - -8.4 % (± 2.2)
     - 94, 1
     - 708
   * - ss, seed 3
     - 46, 55, 9
     - 98.2; 105.5, 107.4
     - 18.2, 19.6
     - 32.4, 33.9
     - 0.405
     - 0.470
     - +12.9 % (± 3.0)
     - 120, 4
     - 871
   * - ss, seed 4
     - 46, 49, 12
     - 98.7; 100.7, none
     - 17.6, 19.0
     - 41.3, 42.7
     - 0.471
     - 0.426
     - -11.8 % (± 2.1)
     - 124, 1
     - 872
   * - tt
     - 34, 34, 8
     - 94.9; 96.1, none
     - 24.1, 25.5
     - 42.4, 43.8
     - 0.532
     - 0.561
     - +3.3 % (± 2.1)
     - 67, 1
     - 550
   * - ff
     - 21, 21, 6
     - 95.0; 97.8, 97.8
     - 16.5, 17.8
     - 47.7, 49.1
     - 0.513
     - 0.549
     - +4.7 % (± 2.2)
     - 59, 1
     - 534
   * - tx_ss_rx_ff
     - 46, 21, 15
     - 95.4; 96.9, none
     - 14.1, 15.5
     - 40.3, 41.7
     - 0.435
     - 0.445
     - -0.4 % (± 2.5)
     - 56, 1
     - 490
   * - tx_ff_rx_ss
     - 21, 46, 3
     - 98.1; 100.3, 100.6
     - 27.1, 28.5
     - 40.0, 41.4
     - 0.537
     - 0.563
     - +2.7 % (± 2.1)
     - 63, 1
     - 552
   * - ss, wires doubled
     - 59, 59, 8
     - 100.3; 105.7, none
     - 28.8, 30.2
     - 32.7, 34.1
     - 0.491
     - 0.441
     - -12.4 % (± 2.0)
     - 174, 3
     - 1137

The model stands within 12.9 % of the transistors at every point, and within 11.8 % at the five
pairings that model_margin judges (nominal die). Its early edge stands within 1.3 ps of the middle
of the transistors' bracket at every pairing, and its late edge within 2.7 ps at four of them and
6.6 ps inside at ss, where it takes the capture flop's setup of 17.1 ps. With the wire loads doubled
the setup grows to 25.7 ps and the late edge stands 10.3 ps inside. The model is nominal, so at
seeds 1 and 3, whose pilots fired only from 105.5 to 105.8 ps against 99.9 ps at seed 0, its early
edge stands 4.9 and 6.4 ps out, and at seeds 2 and 4 its late edge 5.2 and 7.1 ps inside.

Figure doc/margin_scan_ss.png shows the bit errors against the delay read at the pad at ss, the
transistor groups over the model's curve (margin bench at ss, whole run at commit 5a673bf, drawn by
benches/plot_margin.py).

Table 21 sets the margin at ss against the closure of the plan. The plan budgeted sampling items
against a window of a UI. The early side is bound instead by the narrowest pilot that the receive
chain carries, which the plan did not foresee, and the late side by the capture flop's setup. The
figures come from the whole run at commit 5a673bf (schematic), the margin bench at ss and the lane at
ss (128 PRBS7 bits, no errors).

.. list-table:: Table 21. Sampling margin at ss against the plan's closure (schematic, whole run at commit 5a673bf)
   :header-rows: 1
   :widths: 30 12 36 22

   * - Item
     - Plan (ps)
     - At ss
     - Run
   * - Latch node transition, 10 to 90 %
     - 12
     - not measured apart, inside the margin
     -
   * - Freeze aperture and skew over the latch nodes
     - 8
     - STOP to freeze 5.1 ps; the capture flop needs 17.1 ps of setup and -11.0 ps of hold at its
       d pin against its own clock
     - lane at ss; characterisation of the margin bench at ss
   * - Receiver duty-cycle distortion
     - 10
     - 0.15 ps (rise 15.75, fall 15.90 ps)
     - characterisation of the margin bench at ss
   * - Crosstalk timing shift, both neighbours
     - 14
     - -0.10 ps (same way) and -0.07 ps (opposite way) a neighbour edge
     - same
   * - Residual ISI after the receiver
     - 4
     - not measured apart, inside the margin
     -
   * - Common sampling offset after the STOP tap correction and RX code steps
     - 8
     - -2.0 to +6.8 ps over D0 to D7 at the flops, +6.8 ps at the worst bit (D7)
     - lane at ss
   * - Random mismatch at D7, 3 sigma
     - 20
     - margin 0.405 to 0.493 UI over seeds 0 to 4 (11.0 ps of spread); the narrowest pilot that fired
       99.9 ps at seed 0 and up to 105.8 ps at seeds 1 and 3
     - margin at ss, seeds 0 to 4
   * - Narrowest pilot (not in the plan)
     -
     - 97.8 ps on the characterisation's chain, 99.9 ps on the receive die (fired); early side 23.3 ps
       passing and 24.7 ps failing (nominal), 18.2 ps at the worst seed (3)
     - margin at ss
   * - Narrowest lone bit (not in the plan)
     -
     - 116.9 ps at node 0 (frame 16, D5, a lone 1), 114.0 ps at node 1, 19.0 ps above the chain's
       limit of 97.8 ps; the row lone_bit_room asks for 10 ps
     - lane at ss
   * - Drift after training (not in the plan)
     -
     - not budgeted yet: the supply moving in time is not run (signoff/pending)
     -
   * - Margin left
     - 49 (0.39 UI)
     - 0.485 UI passing, 0.497 UI between the brackets' middles (nominal); 0.405 UI at the worst seed
     - margin at ss

Wire loads doubled
------------------

Every local net carries 0.15 fF, and 0.30 fF at wire_scale = 2. Table 22 gives the lane and the
margin with the loads doubled, at tt and ss and at both ends of the temperature range where they
were run (schematic, 128 PRBS7 bits a lane run, 0 errors in each). The lane rows with the loads as
drawn come from the whole run at commit 96ea503, and the doubled lanes from the lane bench by hand
at commit 0ece309. The margin rows give the passing delays of each side, whose failing delays lie
1.4 ps further out: at ss, as drawn and doubled, and at tt as drawn from the whole run at commit
5a673bf, and doubled at tt from the margin bench by hand at commit 7895d4f, whose search differs
from the whole run's only after a failing whole pattern.

.. list-table:: Table 22. Lane and margin with every wire load doubled (schematic)
   :header-rows: 1

   * - Figure
     - tt, 25 C
     - tt, 25 C, doubled
     - tt, 0 C, doubled
     - tt, 105 C, doubled
     - ss, 105 C
     - ss, 105 C, doubled
     - ss, 0 C, doubled
   * - Codes TX, RX, phase
     - 34, 34, 8
     - 44, 44, 6
     - 44, 44, 7
     - 43, 43, 7
     - 46, 46, 10
     - 59, 59, 8
     - 54, 54, 10
   * - Unit delay TX, RX at the codes (ps)
     - 124.8, 124.8
     - 125.5, 125.5
     - 125.1, 125.1
     - 124.6, 124.7
     - 125.0, 125.0
     - 125.3, 125.3
     - 125.5, 125.5
   * - STOP to freeze (ps)
     - 4.2
     - 4.0
     - 3.9
     - 4.2
     - 5.1
     - 4.8
     - 4.6
   * - STOP to capture (ps)
     - -1.2
     - -1.3
     - -1.2
     - -1.4
     - -1.5
     - -1.6
     - -1.4
   * - STOP to release (ps)
     - 113.4
     - 127.3
     - 126.3
     - 130.9
     - 116.8
     - 133.4
     - 132.1
   * - Release after the end of D7 (ps)
     - 43.4
     - 61.2
     - 61.1
     - 66.6
     - 43.9
     - 67.8
     - 70.5
   * - Next pilot after release (ps)
     - 85.7
     - 57.3
     - 62.9
     - 58.4
     - 72.4
     - 37.5
     - 42.7
   * - Offset at the flops, worst bit (ps)
     - +3.3
     - +4.9
     - +7.1
     - +9.1
     - +6.8
     - +13.7
     - +13.7
   * - Eye (mV)
     - 660
     - 660
     - 661
     - 655
     - 516
     - 443
     - 544
   * - Energy (pJ a bit)
     - 0.153
     - 0.159
     - 0.159
     - 0.161
     - 0.145
     - 0.152
     - 0.151
   * - Margin early, late (ps)
     - 24.1, 42.4
     - 29.3, 37.7
     - not run
     - not run
     - 23.3, 37.4
     - 28.8, 32.7
     - not run
   * - Margin (UI)
     - 0.532
     - 0.536
     - not run
     - not run
     - 0.485
     - 0.491
     - not run

Both dies still trim to 125 ps with the loads doubled, at ss with codes 59 of 63 (105 C) and 54 (0 C),
so the hot end binds the trim range there. The hot end also binds the eye (443 mV at ss 105 C
against 544 mV at 0 C) and the gap from release to the next pilot (37.5 ps at ss 105 C against
42.7 ps at 0 C and 72.4 ps with the loads as drawn). The sampling offset at the worst bit reads
+13.7 ps at both ends at ss and is largest at 105 C at tt (+9.1 ps), beyond the 8 ps that the
project holds the lane to with the loads as drawn; section 1.18 of the design notes gives the cause
and the remedy. The margin at ss stays at 0.49 UI, over the 0.3 UI of the specification: the early
side gains 5.5 ps and the late side loses 4.7 ps, while the capture flop's setup grows from 17.1
to 25.7 ps. The energy rises by about 5 % (0.152 against
0.145 pJ a bit at ss).

6. Changes from the published circuit
=====================================

The published WAFT serialiser linked blocks on one die in 0.18 um CMOS at 1.8 V ("Adaptive
Network-on-Chip with Wave-Front Train Serialization Scheme", section A). Table 17 lists each change
made here and the simulation or case that forced it.

.. list-table:: Table 17. Changes from the published circuit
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
   * - Geometric trim DAC of about 1 % a code, and a threshold-referenced current whose supply
       slope comes from steering a fraction of it away at 0.7 V.
     - Design review cases R9 and T9; supply bench (5.76 % at ss 0 C without supply compensation,
       11.0 % at ff 0 C with resistors at 1.2 with a subtraction through a resistor).
   * - EN low time from a starved delay element, tracking TU.
     - A trim error of a few picoseconds must never cut D7 short.
   * - Unterminated 40 ohm tapered driver with an slvt pull-up, and self-biased inverter receiver
       for the interposer.
     - Driver and receiver decks on the interposer model: a 50 ohm driver closed the slow eye to
       540 mV with both neighbours switching. An rvt output stage rose to 63 ohm on a slow transmit
       die and cut one-UI highs short (design review T3).
   * - A ten-unit replica ring on each die, closed by an extra stage, counted against the word clock
       and the forwarded clock.
     - Design review cases R4, R7 and L6.

7. CI budget
============

CI is budgeted by the wall time of one whole .ci/run on the 8-core machine: under 60 minutes with
the margin bench (the specification aims at 30), with a run on two cores recorded beside it. The
whole run at commit 5a673bf on a clean clone beside the locked limits, empty HOME, with the machine
to itself (8 cores of AMD EPYC, one thread a core, 23 GB), took 32.3 minutes of wall time: 27.9
minutes of benches, 4.0 minutes of faults (all three caught), set-up and the unit tests (533 passed).
Its processes used 207 CPU minutes, and its benches printed 199 CPU minutes, 118 of them in the
margin bench. The same commit restricted to two cores (taskset -c 0,1 bash .ci/run on a clean clone)
had run 99 minutes, past the margin, lane, training, logic and trim benches, when the machine
restarted; it did not finish and its log was lost, so its wall time is known only to exceed 99
minutes. The whole run at commit 1efcd0d, which changed documents and cell comments alone, took 36.9
minutes of wall time and 238 CPU minutes of user time (clean clone beside the locked limits, 8
cores, empty HOME; 533 unit tests passed, faults 3 of 3, SIGNOFF OPEN). Table 18 gives the CPU of
each bench beside the whole runs at commits 3fd9b9b, before the margin bench, and 96ea503, its
first.

The margin bench's ten points took 490 to 1137 CPU s each, 56 to 174 frames after the warm-up.
The longest, ss with the wire loads doubled, waits for a free core behind the lock's earlier rows
and ends the run: it ran from about 9 to 28 minutes into the benches. The machines differ. The lane took 337 to 399 CPU
s a run here against 851 to 1088 in the run at 96ea503, and the review of the margin measured its
clean clone of dd2c34f about 1.7 times slower than the machine of its other runs. On a machine 1.7
times slower than this one the 8-core run would take about 55 minutes, inside the 60. The two-core
run already stands over the 90 minutes asked of it on this machine, and the item stays on
signoff/pending.

.. list-table:: Table 18. CPU of the whole runs at 3fd9b9b, 96ea503 and 5a673bf (8 cores)
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run, 96ea503
     - CPU s a run, 5a673bf
     - CPU minutes, 3fd9b9b
     - CPU minutes, 96ea503
     - CPU minutes, 5a673bf
   * - margin (ss at seeds 0 to 4, four pairings, ss with wires doubled)
     - 10
     - 1072 to 1852
     - 490 to 1137
     -
     - 222.8
     - 118.4
   * - lane (five pairings and 10 GBd at tt)
     - 6
     - 851 to 1088
     - 337 to 399
     - 85.6
     - 98.0
     - 37.6
   * - training (five pairings, 19 cases each)
     - 5
     - 657 to 757
     - 193 to 236
     - 53.2
     - 60.0
     - 18.4
   * - trim (tt, ss, ff at 0, 25 and 105 C)
     - 9
     - 284 to 340
     - 97 to 120
     - 38.5
     - 45.4
     - 15.5
   * - supply (ss at 0 and 105 C, tt, ff, X4)
     - 5
     - 176 to 212
     - 63 to 72
     - 15.4
     - 16.5
     - 5.7
   * - logic (19 cases and the reset test)
     - 1
     - 536
     - 133
     - 8.2
     - 8.9
     - 2.2
   * - sweep (tt, X3, X4, X5)
     - 4
     - 49 to 65
     - 18 to 25
     - 3.4
     - 3.9
     - 1.4
   * - driver and channel decks (they print no CPU)
     - 6
     -
     -
     -
     -
     -
   * - faults logic-slip (logic), stop-tap-early (training at tt) and dac-weight (sweep)
     - 3
     - 525, 597 and 51
     - 141, 238 and 22
     - 14.8
     - 19.6
     - 6.7
   * - total
     - 49 to 50
     -
     -
     - 219
     - 475
     - 206

The margin bench of commit 96ea503 had eleven points, ss at seed 0 twice. The logic runs lost about
a fifth of their CPU to a leaner harness (the same results), and every characterisation gained the
pulse chain and the capture flop, about 22 CPU s a run.

Table 19 shows where a bench run's CPU goes, in runs by hand at the commits named. Characterisation is
the block runs that fit the model, logic is Icarus on the model through cocotb, and the bench's own
run is its transistor deck. The rest is the bias operating points, the clock lane's run and the
measurements.

.. list-table:: Table 19. CPU of one bench run (CPU s, by hand, machine shared)
   :header-rows: 1

   * - Run
     - Characterisation
     - Logic
     - Own run
     - Rest
     - Total
   * - lane tt, 24-device flop (5ce4dc1)
     - 88.3
     - 19.4
     - 738.4
     - 11.0
     - 857.0
   * - lane tt (5d05f5b)
     - 63.8
     - 16.1
     - 667.1
     - 6.9
     - 753.9
   * - lane ss, 24-device flop (5ce4dc1)
     - 46.2
     - 13.4
     - 412.1
     - 5.5
     - 477.2
   * - lane ss (5d05f5b)
     - 62.7
     - 14.9
     - 452.0
     - 7.4
     - 537.0
   * - training tt (8ceebdc)
     - 78.4
     - 110.6
     - 
     - 2.8
     - 191.8

A lane run spends 84 to 89 % of its CPU in its own transistor run, 8 to 12 % in characterisation and
2 to 3 % in the logic, which trains one clean case. The training bench ran ten cases in these runs,
so there the logic took 58 %; it now runs nineteen. The deserialiser block bench took 480 to 750 CPU s
a run at tt, ss and ff, and prints no split. The transistor lane costs 2.0 to 2.5 CPU s a UI at a
2.25 ps step in the whole run at ca6caa5 (Table 14), and is 40 % of the budget.

8. Open items
=============

Every row and part not yet met or built stands on signoff/pending with its reason, and CI prints
that list. The logic's flow is not built. chain_match misses at tt 105 C, ff 25 C and ff 105 C (up to
0.39 ps) now that the receive chain is timed on its data fronts. The whole run fits 60 minutes on
8 cores but not 90 on two. The lane fails under a supply moving in time. The review of the margin
ran the lane as built at commit dd2c34f (schematic, 128 PRBS7 bits a run): at ss, seed 3, with both
supplies stepped 5 %, the units moved 5.2 % (transmit) and 3.2 % (receive) in the frames after the
step, against the 3 % of the supply row; at tt with both supplies moving 5 % in time, D7 was lost
in 3 of 16 frames (M6, M8 and M9; case-supply-in-time on signoff/pending). The supply row's
figures (Table 11) are steady-state operating points, and no bench of the project moves the supply
in time. The review also found the mission mode's handling of stopped, reset and flaky lanes and the
consistency of the results tables still to be built (M7 and M10 to M17), and a pilot lost in the
receive chain can hold a lane out of step in mission mode without the logic seeing it (design
notes, section 1.21). The early side of the window is bounded by the units' own pulse limit, about
0.78 of a unit delay, which no size inside the budget moves (design notes, section 1.19).
