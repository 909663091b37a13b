v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
des_tap.sch    Chain tap, one-fin inverter
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {tap} 0 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -200 0 0 {name=P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: smallest gate on a chain node, every node carries one} 70 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -100 0 0 {name=N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: as the pmos} 70 -110 0 0 0.2 0.2 {}
