* ==============================================================================
* bias.sp    Bias generator of one die, VREFN and VREFP with trim
* ==============================================================================
.subckt bias c0 c1 c2 c3 c4 c5 en vrefn vrefp vdd vss
Xcore en iref vdd vss bias_core
Xdac  iref c0 c1 c2 c3 c4 c5 en vrefn vrefp vdd vss bias_dac

* reference decoupling
Cvrefn vrefn vss {1p*cap_tx}
Cvrefp vrefp vdd {1p*cap_tx}
.ends bias
