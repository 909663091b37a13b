v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
waft_mux.sch    Transmission-gate 2:1 mux of a WAFT unit
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=s}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sb}
C {opin.sym} -400 160 0 0 {name=p5 lab=y}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {d0 path} 0 -260 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 0 -200 0 0 {name=MN0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=d0}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2 fins: small data gate, light load on the driving stage} 70 -210 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -100 0 0 {name=MP0 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=d0}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2 fins: pairs with MN0} 70 -110 0 0 0.2 0.2 {}
T {d1 path} 0 20 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 0 80 0 0 {name=MN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 80 0 0 {name=l10 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 110 0 1 {name=l11 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: same as the d0 gate, so load and hold paths match} 70 70 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 180 0 0 {name=MP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 210 0 1 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 180 0 0 {name=l14 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 150 0 1 {name=l15 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 180 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {2 fins: pairs with MN1} 70 170 0 0 0.2 0.2 {}
