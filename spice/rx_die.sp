* rx_die
* ==============================================================================
* rx_die.sp    Receive side of one lane: pad, receiver, deserialiser
* ==============================================================================

* The die's bias block is shared by every lane, so it stands outside this level.
.subckt rx_die pad rst vrefn vrefp q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd vss
* pad and ESD
Cpad    pad vss {150f*cap_tx}

Xrcv    pad rout vdd vss                                             receiver
Xdes    rout rst vrefn vrefp q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd vss   deserialiser
.ends rx_die
