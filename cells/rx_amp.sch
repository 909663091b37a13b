v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rx_amp.sch    Self-biased pad receiver
============================================================} -100 -400 0 0 0.3 0.3 {}
C {ipin.sym} -100 250 0 0 {name=p1 lab=pad}
C {opin.sym} -100 290 0 0 {name=p2 lab=out}
C {iopin.sym} -100 330 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 370 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 -100 0 0 {name=M1 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=x}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=pad}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {8 fins: equal to the nfet, trip point centred over the die pairings} -60 -180 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 100 0 0 {name=M2 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=x}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {8 fins: gain at the trip point, 1 fF on the pad} -60 150 0 0 0.2 0.2 {}
C {res.sym} 250 300 0 0 {name=R1 value="\{50k*res_tx\}" m=1}
C {lab_pin.sym} 250 270 0 1 {name=l9 lab=x}
C {lab_pin.sym} 250 330 0 1 {name=l10 lab=pad}
T {50k: holds an undriven pad at the trip point, 14 uA into a driven one} 190 370 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 500 -100 0 0 {name=M3 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 520 -70 0 1 {name=l11 lab=out}
C {lab_pin.sym} 520 -130 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l13 lab=x}
C {lab_pin.sym} 520 -100 0 1 {name=l14 lab=vdd}
T {6 fins: rise matched to the nfet} 440 -180 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 500 100 0 0 {name=M4 model=nmos_rvt l=20n nfin=5}
C {lab_pin.sym} 520 70 0 1 {name=l15 lab=out}
C {lab_pin.sym} 520 130 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l17 lab=x}
C {lab_pin.sym} 520 100 0 1 {name=l18 lab=vss}
T {5 fins: edges under 15 ps into the unit at ss} 440 150 0 0 0.2 0.2 {}
