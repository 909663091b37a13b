v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ser_load_true.sch    Load buffer, true polarity
================================================================} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {input stage} 0 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -260 0 0 {name=MP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=middle}
C {lab_pin.sym} -20 -260 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -260 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: light load on the logic} 70 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -160 0 0 {name=MN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=middle}
C {lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: light load on the logic} 70 -170 0 0 0.2 0.2 {}
T {output stage} 1000 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1000 -260 0 0 {name=MP2 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1020 -230 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 -260 0 0 {name=l10 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1020 -290 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -260 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {8 fins: drives the mux input through the load gate} 1070 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 -160 0 0 {name=MN2 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1020 -190 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 -160 0 0 {name=l14 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1020 -130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {8 fins: drives the mux input through the load gate} 1070 -170 0 0 0.2 0.2 {}
