* ==============================================================================
* unit.sp    WAFT unit, mux followed by the delay element
* ==============================================================================
.subckt waft_unit in load sel selb out fb vrefn vrefp boost boostb vdd vss
Xmux in load sel selb y vdd vss waft_mux
Xde  y out fb vrefn vrefp boost boostb vdd vss waft_de
.ends waft_unit
