* ==============================================================================
* slice_load.sp    Reference load of the other lanes on one die
* ==============================================================================
* Every starving gate of a lane sits on vrefn or vrefp. At rest about half of
* them hold a channel (output low for the nmos) and half are cut off, so the
* gates are split between the two states. Drains and sources sit on a rail, so
* no device here carries current.
.subckt slice_load vrefn vrefp vdd vss lanes=16 units=12 decap=0
Nn_on   vss   vrefn vss   vss   nmos_rvt l=20n nfin={lanes*units*48}
Nn_off  vdd   vrefn vdd   vss   nmos_rvt l=20n nfin={lanes*units*48}
Np_on   vdd   vrefp vdd   vdd   pmos_rvt l=20n nfin={lanes*units*48}
Np_off  vss   vrefp vss   vdd   pmos_rvt l=20n nfin={lanes*units*48}

* local decoupling of each lane
Cvrefn  vrefn vss   {lanes*decap*cap_tx}
Cvrefp  vrefp vdd   {lanes*decap*cap_tx}
.ends slice_load
