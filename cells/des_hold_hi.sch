v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
des_hold_hi.sch    Hold and clear gate, rest level 1
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=tap}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clrb}
C {opin.sym} -400 80 0 0 {name=p3 lab=load}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {load = NAND(tap, clrb)} 0 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -200 0 0 {name=P1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=load}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: light load on the tap} 70 -210 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -100 0 0 {name=P2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=load}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: drives the clear through the mux} 70 -110 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=load}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: series pull-down, follows fb while live} 70 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2 fins: as N1} 70 90 0 0 0.2 0.2 {}
