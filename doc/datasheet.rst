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

DATASHEET_BODY
