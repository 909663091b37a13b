* serialiser
* ==============================================================================
* serialiser.sp    8:1 WAFT serialiser of the transmit die
* ==============================================================================

.subckt serialiser d0 d1 d2 d3 d4 d5 d6 d7 wclk phase0 phase1 phase2 phase3 vrefn vrefp sout vdd vss

* ------------------------------------------------------------------------------
* EN pulse
* ------------------------------------------------------------------------------
* Both windows open on the word clock and close on the second inversion of a
* starved delay element, so they track TU. Boost closes two gate delays before
* the muxes release, because a unit launched with boost still on runs late.
* The output stages stay boosted on keep until the delay element's third
* inversion, about 20 ps past release. A launching mux then draws its input's
* charge from a boosted node instead of a starved one, which would sag.
Xwindow     wclk delay_fb clock en_select en_boost delay_out en_keep
+           vdd vss                                                          ser_en_gate
Xdelay      clock delay_out delay_fb vrefn vrefp vss vdd vss vdd vdd vss     waft_de
Xdriver     en_select en_boost sel selb boost boostb
+           driver_sel_precharge driver_selb_precharge en_keep keep keepb
+           vdd vss                                                          ser_en_driver

* ------------------------------------------------------------------------------
* Fine phase
* ------------------------------------------------------------------------------
* The precharge unit takes its select from the phase delay instead of the
* driver. The delay starts from en_boost, which rises two gate delays before
* en_select, to keep its fixed part short, because every picosecond the pilot
* leaves late is taken from its own slot. Load starts on both at the same
* clock edge. The driver's own precharge selects are left unloaded.
Xphase      en_boost phase0 phase1 phase2 phase3 vrefn sel_precharge
+           selb_precharge vdd vss                                           ser_phase

* ------------------------------------------------------------------------------
* Load buffers
* ------------------------------------------------------------------------------
* Dk is launched from unit bitk and crosses k + 3 inverting units to the line,
* so even bits load inverted and odd bits load true.
Xload0      d0 load0 vdd vss                                                 ser_load_invert
Xload1      d1 load1 vdd vss                                                 ser_load_true
Xload2      d2 load2 vdd vss                                                 ser_load_invert
Xload3      d3 load3 vdd vss                                                 ser_load_true
Xload4      d4 load4 vdd vss                                                 ser_load_invert
Xload5      d5 load5 vdd vss                                                 ser_load_true
Xload6      d6 load6 vdd vss                                                 ser_load_invert
Xload7      d7 load7 vdd vss                                                 ser_load_true

* ------------------------------------------------------------------------------
* Chain, from the tail to the line
* ------------------------------------------------------------------------------
* The tail is a held unit rather than a tie to the rail, so the front that ends
* D7 is launched through a starved output like every other front.
Xtail       vdd    vdd   sel selb tail   fb_tail  vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep
Xbit7       tail   load7 sel selb chain7 fb7      vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep
Xbit6       chain7 load6 sel selb chain6 fb6      vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep
Xbit5       chain6 load5 sel selb chain5 fb5      vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep
Xbit4       chain5 load4 sel selb chain4 fb4      vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep
Xbit3       chain4 load3 sel selb chain3 fb3      vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep
Xbit2       chain3 load2 sel selb chain2 fb2      vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep
Xbit1       chain2 load1 sel selb chain1 fb1      vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep
Xbit0       chain1 load0 sel selb chain0 fb0      vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep
Xpilot      chain0 vdd   sel selb pilot  fb_pilot vrefn vrefp boost boostb keep keepb vdd vss waft_unit_keep

* The precharge unit holds the line at 0 while the chain loads, and its release
* launches the pilot. It is never boosted, because the front that ends D7 is
* still inside it when the next load starts.
Xprecharge  pilot  vdd   sel_precharge selb_precharge sout fb_precharge
+           vrefn vrefp vss vdd vdd vss                                      waft_unit

* ------------------------------------------------------------------------------
* Dummy taps
* ------------------------------------------------------------------------------
* Each receive node and each receive fb carries one des_tap, so every unit here
* carries the same two taps to keep TU equal on both dies. The output of the
* precharge unit is sout, which drives the line driver instead.
Xtap_tail       fb_tail      tap_tail      vdd vss                           des_tap
Xtap7           fb7          tap7          vdd vss                           des_tap
Xtap6           fb6          tap6          vdd vss                           des_tap
Xtap5           fb5          tap5          vdd vss                           des_tap
Xtap4           fb4          tap4          vdd vss                           des_tap
Xtap3           fb3          tap3          vdd vss                           des_tap
Xtap2           fb2          tap2          vdd vss                           des_tap
Xtap1           fb1          tap1          vdd vss                           des_tap
Xtap0           fb0          tap0          vdd vss                           des_tap
Xtap_pilot      fb_pilot     tap_pilot     vdd vss                           des_tap
Xtap_precharge  fb_precharge tap_precharge vdd vss                           des_tap
Xnode_tail      tail         node_tail     vdd vss                           des_tap
Xnode7          chain7       node7         vdd vss                           des_tap
Xnode6          chain6       node6         vdd vss                           des_tap
Xnode5          chain5       node5         vdd vss                           des_tap
Xnode4          chain4       node4         vdd vss                           des_tap
Xnode3          chain3       node3         vdd vss                           des_tap
Xnode2          chain2       node2         vdd vss                           des_tap
Xnode1          chain1       node1         vdd vss                           des_tap
Xnode0          chain0       node0         vdd vss                           des_tap
Xnode_pilot     pilot        node_pilot    vdd vss                           des_tap
.ends serialiser
