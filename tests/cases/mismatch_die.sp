* ==============================================================================
* mismatch_die.sp    Small die for the mismatch draws
* ==============================================================================

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
.subckt inv a y vdd vss
NMP     y     a     vdd   vdd   pmos_rvt  l=20n nfin=2
NMN     y     a     vss   vss   nmos_rvt  l=20n nfin=1
.ends inv

.subckt buffer a y vdd vss
Xfirst  a     m     vdd   vss   inv
Xsecond m     y     vdd   vss   inv
Cwire_0 m     0     {0.15f*wire_scale}
.ends buffer

.subckt keeper a vdd vss size=1
NMK     a     a     vss   vss   nmos_lvt  l=20n nfin=4
.ends keeper

* ------------------------------------------------------------------------------
* Drawn roots
* ------------------------------------------------------------------------------
.subckt bias en vref vdd vss
NMB     vref  en    vss   vss   nmos_lvt  l=20n nfin=32
Xload   vref  out   vdd   vss   inv
Cvref   vref  vss   {1p*cap_tx}
.ends bias

.subckt receiver pad out vdd vss
Xamp    pad   out   vdd   vss   buffer
.ends receiver

.subckt deserialiser in q vdd vss
Xone    in    mid   vdd   vss   buffer
Xtwo    mid   q     vdd   vss   buffer
Xhold   q     vdd   vss   keeper  size=2
NMS     q     in    vss   vss   nmos_slvt l=20n nfin=8
.ends deserialiser

* ------------------------------------------------------------------------------
* Levels above and nominal cells
* ------------------------------------------------------------------------------
.subckt rx_die pad q vdd vss
Xrcv    pad   rout  vdd   vss   receiver
Xdes    rout  q     vdd   vss   deserialiser
.ends rx_die

.subckt waft_unit in out vdd vss
Xinv    in    out   vdd   vss   inv
.ends waft_unit

.subckt slice_load vref vdd vss lanes=16 units=12
Nn_on   vss   vref  vss   vss   nmos_rvt  l=20n nfin={lanes*units*48}
.ends slice_load
