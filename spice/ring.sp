* ==============================================================================
* ring.sp    Ten-unit replica ring with enable
* ==============================================================================
.subckt ring ring_en ring_out vrefn vrefp vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* The starving gates sit on the die's references as the chains' do, because
* 32-fin switches in that path ran the ring's units up to 0.7 % slower than the
* chains (ss 0 C). With ring_en low the first mux selects vss and boost turns
* every stage into a plain inverter, so the ring stops, but its one-fin bleeders
* still draw their static current.
Xenable  ring_en sel selb vdd vss                                              ring_enable

* ------------------------------------------------------------------------------
* Units
* ------------------------------------------------------------------------------
* Node k is the input of unit k. Unit 0 is the mux and delay element of a unit
* with the odd inversion between them, so every unit output, node 10 included,
* drives a next mux exactly as in the chains.
Xmux0    node10 vss sel selb head vdd vss                                      waft_mux
Xclose   head loop vdd vss                                                     ring_close
Xde0     loop node1 fb0 vrefn vrefp sel selb sel selb vdd vss                  waft_de
Xunit1   node1 vss vss vdd node2 fb1 vrefn vrefp sel selb vdd vss              waft_unit
Xunit2   node2 vss vss vdd node3 fb2 vrefn vrefp sel selb vdd vss              waft_unit
Xunit3   node3 vss vss vdd node4 fb3 vrefn vrefp sel selb vdd vss              waft_unit
Xunit4   node4 vss vss vdd node5 fb4 vrefn vrefp sel selb vdd vss              waft_unit
Xunit5   node5 vss vss vdd node6 fb5 vrefn vrefp sel selb vdd vss              waft_unit
Xunit6   node6 vss vss vdd node7 fb6 vrefn vrefp sel selb vdd vss              waft_unit
Xunit7   node7 vss vss vdd node8 fb7 vrefn vrefp sel selb vdd vss              waft_unit
Xunit8   node8 vss vss vdd node9 fb8 vrefn vrefp sel selb vdd vss              waft_unit
Xunit9   node9 vss vss vdd node10 fb9 vrefn vrefp sel selb vdd vss             waft_unit

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
Xnode1   node1 tap1 vdd vss                                                    des_tap
Xnode2   node2 tap2 vdd vss                                                    des_tap
Xnode3   node3 tap3 vdd vss                                                    des_tap
Xnode4   node4 tap4 vdd vss                                                    des_tap
Xnode5   node5 tap5 vdd vss                                                    des_tap
Xnode6   node6 tap6 vdd vss                                                    des_tap
Xnode7   node7 tap7 vdd vss                                                    des_tap
Xnode8   node8 tap8 vdd vss                                                    des_tap
Xnode9   node9 tap9 vdd vss                                                    des_tap
Xnode10  node10 tap10 vdd vss                                                  des_tap
Xfb0     fb0 hold0 vdd vss                                                     des_tap
Xfb1     fb1 hold1 vdd vss                                                     des_tap
Xfb2     fb2 hold2 vdd vss                                                     des_tap
Xfb3     fb3 hold3 vdd vss                                                     des_tap
Xfb4     fb4 hold4 vdd vss                                                     des_tap
Xfb5     fb5 hold5 vdd vss                                                     des_tap
Xfb6     fb6 hold6 vdd vss                                                     des_tap
Xfb7     fb7 hold7 vdd vss                                                     des_tap
Xfb8     fb8 hold8 vdd vss                                                     des_tap
Xfb9     fb9 hold9 vdd vss                                                     des_tap

* ------------------------------------------------------------------------------
* Output to the counter
* ------------------------------------------------------------------------------
Xout     tap10 ring_out vdd vss                                                ring_buffer
.ends ring
