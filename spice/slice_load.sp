* ==============================================================================
* slice_load.sp    Reference load of the other lanes on one die
* ==============================================================================
* At rest about half of a lane's starving gates hold a channel and half are cut
* off. Both states are drawn here on each reference with every drain and source
* on vss, so that a run started from given node voltages (uic) begins with no
* charge to move. The channel under vrefp is drawn as an nmos, whose gate holds
* about the same charge.
.subckt slice_load vrefn vrefp vdd vss lanes=16 units=12 decap=0
Nn_on   vss   vrefn vss   vss   nmos_rvt l=20n nfin={lanes*units*48}
Nn_off  vss   vrefn vss   vdd   pmos_rvt l=20n nfin={lanes*units*48}
Np_on   vss   vrefp vss   vss   nmos_rvt l=20n nfin={lanes*units*48}
Np_off  vss   vrefp vss   vdd   pmos_rvt l=20n nfin={lanes*units*48}

* local decoupling of each lane
Cvrefn  vrefn vss   {lanes*decap*cap_tx}
Cvrefp  vrefp vdd   {lanes*decap*cap_tx}
.ends slice_load
