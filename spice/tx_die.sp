* tx_die
* ==============================================================================
* tx_die.sp    Transmit side of one lane: serialiser, driver, pad
* ==============================================================================

* The die's bias block is shared by every lane, so it stands outside this level.
.subckt tx_die d0 d1 d2 d3 d4 d5 d6 d7 wclk phase0 phase1 phase2 phase3 vrefn vrefp pad vdd vss
Xser    d0 d1 d2 d3 d4 d5 d6 d7 wclk phase0 phase1 phase2 phase3 vrefn vrefp sout vdd vss
+       serialiser
Xdrv    sout pad vdd vss                                             driver

* pad and ESD
Cpad    pad vss {150f*cap_tx}
.ends tx_die
