* ==============================================================================
* deserialiser.sp    Matched receive chain with STOP, capture and clear
* ==============================================================================
.subckt deserialiser in rst vrefn vrefp q0 q1 q2 q3 q4 q5 q6 q7 strobe vdd vss

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
* Node k is the input of unit k; node 0 is the receiver output. Unit 8 is a live
* dummy that gives node 8 the same mux load as every other node.
Xunit0  in     load0 sel selb node1 fb0 vrefn vrefp boost boostb vdd vss waft_unit
Xunit1  node1  load1 sel selb node2 fb1 vrefn vrefp boost boostb vdd vss waft_unit
Xunit2  node2  load2 sel selb node3 fb2 vrefn vrefp boost boostb vdd vss waft_unit
Xunit3  node3  load3 sel selb node4 fb3 vrefn vrefp boost boostb vdd vss waft_unit
Xunit4  node4  load4 sel selb node5 fb4 vrefn vrefp boost boostb vdd vss waft_unit
Xunit5  node5  load5 sel selb node6 fb5 vrefn vrefp boost boostb vdd vss waft_unit
Xunit6  node6  load6 sel selb node7 fb6 vrefn vrefp boost boostb vdd vss waft_unit
Xunit7  node7  load7 sel selb node8 fb7 vrefn vrefp boost boostb vdd vss waft_unit
Xunit8  node8  vss   vss vdd  node9 fb8 vrefn vrefp vss   vdd    vdd vss waft_unit

* ------------------------------------------------------------------------------
* Node taps
* ------------------------------------------------------------------------------
Xtap0   in     tap0  vdd vss des_tap
Xtap1   node1  tap1  vdd vss des_tap
Xtap2   node2  tap2  vdd vss des_tap
Xtap3   node3  tap3  vdd vss des_tap
Xtap4   node4  tap4  vdd vss des_tap
Xtap5   node5  tap5  vdd vss des_tap
Xtap6   node6  tap6  vdd vss des_tap
Xtap7   node7  tap7  vdd vss des_tap
Xtap8   node8  tap8  vdd vss des_tap

* ------------------------------------------------------------------------------
* Hold and clear
* ------------------------------------------------------------------------------
* The rest pattern alternates from node 0, so even units clear to 0 and odd
* units to 1.
Xfbtap0 fb0    hold0 vdd vss des_tap
Xfbtap1 fb1    hold1 vdd vss des_tap
Xfbtap2 fb2    hold2 vdd vss des_tap
Xfbtap3 fb3    hold3 vdd vss des_tap
Xfbtap4 fb4    hold4 vdd vss des_tap
Xfbtap5 fb5    hold5 vdd vss des_tap
Xfbtap6 fb6    hold6 vdd vss des_tap
Xfbtap7 fb7    hold7 vdd vss des_tap
Xhold0  hold0  clr   load0 vdd vss des_hold_lo
Xhold1  hold1  clrb  load1 vdd vss des_hold_hi
Xhold2  hold2  clr   load2 vdd vss des_hold_lo
Xhold3  hold3  clrb  load3 vdd vss des_hold_hi
Xhold4  hold4  clr   load4 vdd vss des_hold_lo
Xhold5  hold5  clrb  load5 vdd vss des_hold_hi
Xhold6  hold6  clr   load6 vdd vss des_hold_lo
Xhold7  hold7  clrb  load7 vdd vss des_hold_hi

* ------------------------------------------------------------------------------
* Capture register
* ------------------------------------------------------------------------------
* Node k holds D(7-k), inverted on odd nodes, and each tap inverts once more,
* so even nodes take the flop's qb and odd nodes its q.
Xflop0  tap0   cap   spare0 q7 vdd vss des_flop
Xflop1  tap1   cap   q6 spare1 vdd vss des_flop
Xflop2  tap2   cap   spare2 q5 vdd vss des_flop
Xflop3  tap3   cap   q4 spare3 vdd vss des_flop
Xflop4  tap4   cap   spare4 q3 vdd vss des_flop
Xflop5  tap5   cap   q2 spare5 vdd vss des_flop
Xflop6  tap6   cap   spare6 q1 vdd vss des_flop
Xflop7  tap7   cap   q0 spare7 vdd vss des_flop

* ------------------------------------------------------------------------------
* STOP, freeze, clear and release
* ------------------------------------------------------------------------------
Xstop    tap8  vrefp stop stopb vdd vss                   des_stop
Xfreeze  stop  stopb rel rst sel selb vdd vss             des_freeze
Xtimer   stopb sel   cap clr clrb boost boostb vdd vss    des_timer
Xrelease sel   vrefn vrefp rel vdd vss stop               des_delay
Xstrobe  cap   strobe vdd vss                             des_strobe

* ------------------------------------------------------------------------------
* Reference decoupling
* ------------------------------------------------------------------------------
* Every chain edge and the boost kick the references through the starving
* gates, and all lanes kick at once, so each deserialiser keeps its own.
Cvrefn  vrefn  vss   {500f*cap_tx}
Cvrefp  vrefp  vdd   {500f*cap_tx}
.ends deserialiser
