v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ring_enable.sch    Select and boost lines of the replica ring
================================================================} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ring_en}
C {opin.sym} -400 40 0 0 {name=p2 lab=sel}
C {opin.sym} -400 80 0 0 {name=p3 lab=selb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {select} -80 -220 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -60 0 0 {name=P1 model=pmos_rvt l=20n nfin=4}
C {asap7_nfet.sym} 0 60 0 0 {name=N1 model=nmos_rvt l=20n nfin=4}
N 20 -30 20 0 {lab=sel}
N 20 0 20 30 {lab=sel}
N 20 0 80 0 {lab=sel}
N -20 -60 -20 0 {lab=ring_en}
N -20 0 -20 60 {lab=ring_en}
N -80 0 -20 0 {lab=ring_en}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=vss}
T {4 fins: drives the boost nfets of all 30 stages} 40 -100 0 0 0.2 0.2 {}
T {4 fins: as the pfet} 40 80 0 0 0.2 0.2 {}
T {select, inverted} 320 -220 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 400 -60 0 0 {name=P2 model=pmos_rvt l=20n nfin=8}
C {asap7_nfet.sym} 400 60 0 0 {name=N2 model=nmos_rvt l=20n nfin=8}
N 420 -30 420 0 {lab=selb}
N 420 0 420 30 {lab=selb}
N 420 0 480 0 {lab=selb}
N 380 -60 380 0 {lab=sel}
N 380 0 380 60 {lab=sel}
N 320 0 380 0 {lab=sel}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=sel}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=selb}
C {lab_pin.sym} 420 -90 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {8 fins: drives the boost pfets of all 30 stages} 440 -100 0 0 0.2 0.2 {}
T {8 fins: as the pfet} 440 80 0 0 0.2 0.2 {}
