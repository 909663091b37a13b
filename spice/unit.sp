* ==============================================================================
* unit.sp    WAFT units, mux followed by the delay element
* ==============================================================================
.subckt waft_unit in load sel selb out fb vrefn vrefp boost boostb vdd vss
Xmux in load sel selb y vdd vss waft_mux
Xde  y out fb vrefn vrefp boost boostb boost boostb vdd vss waft_de
.ends waft_unit

* The serialiser's units close the output stage's boost on keep, after release.
.subckt waft_unit_keep in load sel selb out fb vrefn vrefp boost boostb keep keepb vdd vss
Xmux in load sel selb y vdd vss waft_mux
Xde  y out fb vrefn vrefp boost boostb keep keepb vdd vss waft_de
.ends waft_unit_keep
