v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ring_buffer.sch    Replica ring output buffer to the counter
================================================================} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {input} -80 -220 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -60 0 0 {name=P1 model=pmos_rvt l=20n nfin=1}
C {asap7_nfet.sym} 0 60 0 0 {name=N1 model=nmos_rvt l=20n nfin=1}
N 20 -30 20 0 {lab=mid}
N 20 0 20 30 {lab=mid}
N 20 0 80 0 {lab=mid}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 60 {lab=in}
N -80 0 -20 0 {lab=in}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=vss}
T {1 fin: loads its tap as a capture flop does} 40 -100 0 0 0.2 0.2 {}
T {1 fin: as the pfet} 40 80 0 0 0.2 0.2 {}
T {output} 320 -220 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 400 -60 0 0 {name=P2 model=pmos_rvt l=20n nfin=4}
C {asap7_nfet.sym} 400 60 0 0 {name=N2 model=nmos_rvt l=20n nfin=4}
N 420 -30 420 0 {lab=out}
N 420 0 420 30 {lab=out}
N 420 0 480 0 {lab=out}
N 380 -60 380 0 {lab=mid}
N 380 0 380 60 {lab=mid}
N 320 0 380 0 {lab=mid}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -90 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4 fins: counter input and its wire} 440 -100 0 0 0.2 0.2 {}
T {4 fins: as the pfet} 440 80 0 0 0.2 0.2 {}
