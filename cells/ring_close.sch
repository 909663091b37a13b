v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ring_close.sch    Odd inversion that closes the replica ring
================================================================} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {odd inversion} -80 -220 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -60 0 0 {name=P model=pmos_sram l=20n nfin=8}
C {asap7_nfet.sym} 0 60 0 0 {name=N model=nmos_sram l=20n nfin=8}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 80 0 {lab=out}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 60 {lab=in}
N -80 0 -20 0 {lab=in}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=vss}
T {8 fins sram: the delay element's input, so the mux keeps its chain load} 40 -100 0 0 0.2 0.2 {}
T {8 fins sram: as the pfet} 40 80 0 0 0.2 0.2 {}
