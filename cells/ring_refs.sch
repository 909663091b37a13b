v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ring_refs.sch    Reference switches of the replica ring
================================================================} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {ipin.sym} -400 40 0 0 {name=p2 lab=enb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vrefn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vrefp}
C {opin.sym} -400 160 0 0 {name=p5 lab=vrefn_ring}
C {opin.sym} -400 200 0 0 {name=p6 lab=vrefp_ring}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {vrefn switch} -80 -240 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 0 -160 0 0 {name=N1 model=nmos_lvt l=20n nfin=32}
N 20 -190 20 -210 {lab=vrefn_ring}
C {lab_pin.sym} 20 -210 0 1 {name=l1 sig_type=std_logic lab=vrefn_ring}
N 20 -130 20 -110 {lab=vrefn}
C {lab_pin.sym} 20 -110 0 1 {name=l2 sig_type=std_logic lab=vrefn}
N -20 -160 -60 -160 {lab=en}
C {lab_pin.sym} -60 -160 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
T {32 fins lvt: low impedance, so the ring sees its references as the chains do} 60 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -40 0 0 {name=P1 model=pmos_lvt l=20n nfin=32}
N 20 -70 20 -90 {lab=vrefn}
C {lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=vrefn}
N 20 -10 20 10 {lab=vrefn_ring}
C {lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=vrefn_ring}
N -20 -40 -60 -40 {lab=enb}
C {lab_pin.sym} -60 -40 0 0 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -40 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {32 fins lvt: as the nfet} 60 -50 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 80 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
N 20 50 20 30 {lab=vrefn_ring}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=vrefn_ring}
N 20 110 20 130 {lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=vss}
N -20 80 -60 80 {lab=enb}
C {lab_pin.sym} -60 80 0 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: holds the starving nfets off} 60 70 0 0 0.2 0.2 {}
T {vrefp switch} 600 -240 0 0 0.25 0.25 {}
C {asap7_nfet.sym} 700 -160 0 0 {name=N3 model=nmos_lvt l=20n nfin=32}
N 720 -190 720 -210 {lab=vrefp_ring}
C {lab_pin.sym} 720 -210 0 1 {name=l13 sig_type=std_logic lab=vrefp_ring}
N 720 -130 720 -110 {lab=vrefp}
C {lab_pin.sym} 720 -110 0 1 {name=l14 sig_type=std_logic lab=vrefp}
N 680 -160 640 -160 {lab=en}
C {lab_pin.sym} 640 -160 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {32 fins lvt: as the vrefn switch} 760 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 700 -40 0 0 {name=P3 model=pmos_lvt l=20n nfin=32}
N 720 -70 720 -90 {lab=vrefp}
C {lab_pin.sym} 720 -90 0 1 {name=l17 sig_type=std_logic lab=vrefp}
N 720 -10 720 10 {lab=vrefp_ring}
C {lab_pin.sym} 720 10 0 1 {name=l18 sig_type=std_logic lab=vrefp_ring}
N 680 -40 640 -40 {lab=enb}
C {lab_pin.sym} 640 -40 0 0 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 -40 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {32 fins lvt: as the nfet} 760 -50 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 700 80 0 0 {name=P4 model=pmos_rvt l=20n nfin=2}
N 720 50 720 30 {lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 720 110 720 130 {lab=vrefp_ring}
C {lab_pin.sym} 720 130 0 1 {name=l22 sig_type=std_logic lab=vrefp_ring}
N 680 80 640 80 {lab=en}
C {lab_pin.sym} 640 80 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 80 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2 fins: holds the starving pfets off} 760 70 0 0 0.2 0.2 {}
