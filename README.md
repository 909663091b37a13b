# orpwaft

orpwaft is a die-to-die data slice for a compute chiplet that talks to a memory or logic chiplet over a
silicon interposer. A slice carries 16 data lanes, one spare lane and a forwarded 800 MHz word clock over
2 mm of coupled interposer line. Each lane runs at 8 GBd (6.4 Gb/s of payload) on ASAP7 FinFET models at
0.7 V. It is a pre-layout design on predictive models, and no compliance with any standard is claimed.

The lane uses the wave-front train (WAFT) serialiser ("Adaptive Network-on-Chip with Wave-Front Train
Serialization Scheme", section A). Each bit leaves the transmit chain as a wave front, spaced by a
current-starved delay element and a transmission-gate mux. A pilot wave front leads the frame, and the
receiver's matched chain latches all eight bits when the pilot reaches its STOP node. No bit-rate clock
exists on either die.

## 1. Block diagram

```
 transmit die                                            receive die
 +------------------------------------+                  +-------------------------------------------+
 | d[7:0] --> serialiser --> driver   |--pad--+  2 mm  +-|--pad--> receiver --> deserialiser --> q[7:0] |
 |            (EN, pilot,   (taper)   |       | coupled | |         (self-     (matched chain,   strobe  |
 |             8 units)               |       | line    | |          biased)    STOP, capture)          |
 | wclk ---> clock driver ------------|--pad--+   x3    +-|--pad--> clock receiver --> wclk_rx         |
 | bias + 6-bit DAC --> vrefn/vrefp   |                  | bias + 6-bit DAC --> vrefn/vrefp            |
 | replica ring (10 units) --> count  |                  | replica ring (10 units) --> count           |
 | logic: PRBS7, falling-edge d[7:0]  |<-- sideband ---->| logic: sequencer, trims, sweep, repair,     |
 |                                    |    (8 clocks)    |        retimer, registers                   |
 +------------------------------------+                  +-------------------------------------------+
                                         neighbour a, neighbour b (PRBS7, own seeds)
```

A frame is ten unit intervals of 125 ps, exactly one word clock: pilot (1), D0 to D7, precharge (0).

## 2. Results

The table below gives the main results, from the whole signoff run of a clean clone (.ci/run) at
commit 5a673bf. Every transistor figure comes from the schematic (no block is drawn) and states its
bit count; the rest comes from the link model or the logic in Icarus, as marked. See
doc/datasheet.rst for every pairing and condition. The run took 32.3 minutes of wall time on 8
cores and ended SIGNOFF OPEN, every failing row on signoff/pending (datasheet, section 7).

| Figure | Value | Limit | Run and source |
|---|---|---|---|
| PRBS7 bit errors, both neighbours switching | 0 of 128 at each of five pairings | 0 of at least 127 | lane bench, transistor lane on the logic's codes (schematic) |
| Victim eye height at the receive pad, ss | 516 mV | at least 300 mV | lane bench at ss (schematic) |
| Energy a payload bit, both ends, a sixteenth of the bias blocks and the clock lane | 0.153 pJ | at most 0.6 pJ | lane bench at tt (schematic) |
| Sampling offset at the flops, worst bit | +3.3 ps (tt), +6.8 (ss), +4.5 (ff), +6.6 (tx_ss_rx_ff), +3.4 (tx_ff_rx_ss), +4.7 (tt at 10 GBd) | within 8 ps | lane bench (schematic, 128 bits each) |
| Tilt of the sampling offsets across D0 to D7, worst | -0.38 ps a bit (ff) | within 0.5 ps a bit | lane bench at five pairings (schematic, 128 bits each) |
| Narrowest lone bit at node 0 above the chain's pulse limit | 18.9 ps (tx_ss_rx_ff) to 25.7 ps (tt) | at least 10 ps | lane bench at five pairings (schematic, 128 bits each) |
| Trim error, each die, worst of nine conditions | 0.70 ps | at most 1.25 ps | trim bench at the logic's ring codes (schematic) |
| Trim step, reach, reversals, worst of nine conditions | 1.45 ps; 108.9 and 142.8 ps; 0 | 2.5 ps; 112 and 138 ps; 0 | trim bench (schematic) |
| Trim reach with the passives crossed against the process (X3, X4, X5) | 105.95 and 145.8 ps; step 1.42 ps; 0 reversals | 112 and 138 ps; 2.5 ps; 0 | sweep bench (schematic) |
| Trimmed unit delay for a 5 % supply step | 1.41 % (ss 0 C), 1.19 % (ss 105 C), 1.12 % (tt), 0.79 % (ff), 1.83 % (X4) | at most 3 % | supply bench, operating points (schematic) |
| One-UI pulse at the receive pad, every corner | 122.2 to 124.3 ps | 120 to 130 ps | driver deck (schematic) |
| Training, worst of five pairings | 3901 word clocks, 0 of 19 cases failed | 4096, 0 | training bench, logic in Icarus on the model fitted at each pairing |
| Logic bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | logic bench, Icarus on the typical model |
| PRBS7 bit errors at 10 GBd (stretch) | 0 of 128 | 0 | lane bench at tt, ui_ps = 100 (schematic) |
| Error-rate estimate at tt (stretch) | 3e-112 | 1e-12 | model; 1 ps rms random jitter, 3 mV rms noise, 4 ps pp periodic jitter assumed |
| Channel insertion loss at 4 GHz, coupling of each neighbour | 2.098 dB, 15.56 % | 2.0 to 2.2 dB, at least 15 % | channel deck at tt (model of the line) |
| Sampling margin at ss after trim, nominal and mismatch seeds 1 to 4 | 0.405 (seed 3) to 0.493 UI | at least 0.3 UI | margin bench at ss (receive die, driver and channel in transistors behind the serialiser's replayed fronts; schematic, 16 PRBS7 frames a side, each side bracketed within 1.4 ps) |
| Model margin against the transistors, every pairing | 0.4 to 11.8 % | within 20 % | margin bench (model fitted in the same run, against the middles of the transistors' brackets) |
| Sampling margin at every pairing, and at ss with every wire load doubled (stretch) | 0.532 (tt), 0.485 (ss), 0.513 (ff), 0.435 (tx_ss_rx_ff), 0.537 UI (tx_ff_rx_ss); 0.491 UI | at least 0.3 UI | margin bench (schematic) |

Every training case passed at the five pairings in that run (logic in Icarus on the model fitted at
each pairing).

A transistor run of 128 bits proves no low error rate. The early side of the sampling window is set
by the narrowest pilot that the receive chain still carries, about 0.78 of a unit delay, not by
sampling, and the late side by the capture flop's setup (design notes, sections 1.19 and 1.20).
Every row not met, and every part not built, stands on signoff/pending: the logic's flow,
chain_match at tt 105 C and ff 25 and 105 C (up to 0.39 ps against 0.3), the whole run on two cores,
and the review's findings on mission mode and the results tables. The lane fails under a supply
moving in time (case-supply-in-time): in the review of the margin's lane runs (schematic, commit
dd2c34f) its units moved 5.2 % (transmit) and 3.2 % (receive) in the frames after a 5 % supply step
at ss, against the 3 % of the supply row, and D7 was lost at tt with the supplies moving 5 % in
time. The supply row's figures above are steady-state operating points.

## 3. Tools

The machine image of the project's kind carries ngspice 45, xschem, Icarus Verilog 13, `signoff` (the
project's sign-off command) and the ASAP7 kit, found through $PDK_ROOT. Both commands of section 4
install what is missing. Icarus Verilog comes from Debian's package with apt-get, which needs root
and gives version 12.0 on this release. The Python packages of requirements.txt (numpy, matplotlib,
pytest and cocotb 2.1) go with pip into the `python3` found first on the PATH, so an active virtual
environment receives them.

`signoff run signoff/orpwaft.toml` judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in signoff/pending, the one list of unmet rows and unbuilt parts.

## 4. Use

Each of the two commands below does its own set-up on a fresh machine and prints a line before each
step.

| Command | Does | Time |
|---|---|---|
| `make lane` | set-up, netlists of every cell and block, then the typical transistor lane alone (tt, 8 GBd) with its figures | about 7 CPU minutes on one core (the lane at tt printed 395 CPU s in the whole run at commit 5a673bf) |
| `make test` | set-up, netlists, the unit tests, then `signoff run` whole on every configuration in signoff/, then signoff/pending | 32 minutes on 8 cores (whole run at commit 5a673bf) |

The lane's figures print when the run ends, and its decks and logs stay in build/signoff/orpwaft.sim.lane/.
That printout judges every row of the lane bench on this one point, so the line of the 10 GBd row there
reads the 8 GBd run (ui_ps=125.0). Only `make test` runs the 10 GBd point.

`make lane` exits 1 while a row of the lane stands missed, and then
lists the open rows of signoff/pending. `bash .ci/run` runs `make test` as CI does, with a scratch HOME
where HOME is empty.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and the project's ASAP7 device symbols |
| spice/ | hand SPICE blocks above the leaf cells |
| channel/ | interposer line model and its S21 and pulse tools |
| benches/ | ngspice decks and link.py, the command benches, with a module a bench |
| rtl/ | SystemVerilog logic of both dies |
| model/ | bit-by-bit Python link model |
| flow/ | netlisting with wire loads, and the test script |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, cocotb benches of the logic (cocotb/) and planted faults (faults/) |
| doc/ | datasheet, design review, design notes and plots |
