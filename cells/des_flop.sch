v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
des_flop.sch    Capture flip-flop, rising edge, both outputs
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {opin.sym} -400 80 0 0 {name=p3 lab=q}
C {opin.sym} -400 120 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {local clock} 0 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -200 0 0 {name=Pc1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: local clock, one gate load on the shared clock} 70 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -100 0 0 {name=Nc1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: as the pmos} 70 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 0 0 0 {name=Pc2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=clki}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1 fin: drives three transmission gates} 70 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 100 0 0 {name=Nc2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=clki}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 fin: as the pmos} 70 90 0 0 0.2 0.2 {}
T {master} 900 -260 0 0 0.25 0.25 {}
T {The master node holds on its own capacitance while clki is high. That phase lasts from STOP to the clear, 90 to 170 ps a frame in the lane, so it has no keeper.} 900 -230 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 -200 0 0 {name=Pm model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -170 0 1 {name=l17 sig_type=std_logic lab=m}
C {lab_pin.sym} 880 -200 0 0 {name=l18 sig_type=std_logic lab=clki}
C {lab_pin.sym} 920 -230 0 1 {name=l19 sig_type=std_logic lab=d}
C {lab_pin.sym} 920 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin: light load on the tap} 970 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 -100 0 0 {name=Nm model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -130 0 1 {name=l21 sig_type=std_logic lab=m}
C {lab_pin.sym} 880 -100 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 -70 0 1 {name=l23 sig_type=std_logic lab=d}
C {lab_pin.sym} 920 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1 fin: light load on the tap} 970 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 0 0 0 {name=Pmi model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=mb}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: drives the slave gate} 970 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 100 0 0 {name=Nmi model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 70 0 1 {name=l29 sig_type=std_logic lab=mb}
C {lab_pin.sym} 880 100 0 0 {name=l30 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: drives the slave gate} 970 90 0 0 0.2 0.2 {}
T {slave and outputs} 1800 -260 0 0 0.25 0.25 {}
T {The slave holds for the rest of the frame. qb closes its loop through a transmission gate that is on while clki is low, so nothing fights the slave gate.} 1800 -230 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 -200 0 0 {name=Ps model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 -170 0 1 {name=l33 sig_type=std_logic lab=s}
C {lab_pin.sym} 1780 -200 0 0 {name=l34 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1820 -230 0 1 {name=l35 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1820 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: slave gate} 1870 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 -100 0 0 {name=Ns model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 -130 0 1 {name=l37 sig_type=std_logic lab=s}
C {lab_pin.sym} 1780 -100 0 0 {name=l38 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1820 -70 0 1 {name=l39 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1820 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1 fin: slave gate} 1870 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 0 0 0 {name=Pq model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 30 0 1 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 0 0 0 {name=l42 sig_type=std_logic lab=s}
C {lab_pin.sym} 1820 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {2 fins: drives the word output and qb} 1870 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 100 0 0 {name=Nq model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 70 0 1 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 100 0 0 {name=l46 sig_type=std_logic lab=s}
C {lab_pin.sym} 1820 130 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {2 fins: as the pmos} 1870 90 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 200 0 0 {name=Pqb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 230 0 1 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 200 0 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 170 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {2 fins: drives the word output and the loop} 1870 190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 300 0 0 {name=Nqb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 270 0 1 {name=l53 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 300 0 0 {name=l54 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2 fins: as the pmos} 1870 290 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 400 0 0 {name=Pk model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 430 0 1 {name=l57 sig_type=std_logic lab=s}
C {lab_pin.sym} 1780 400 0 0 {name=l58 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1820 370 0 1 {name=l59 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: loop gate, on while the slave holds} 1870 390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 500 0 0 {name=Nk model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 470 0 1 {name=l61 sig_type=std_logic lab=s}
C {lab_pin.sym} 1780 500 0 0 {name=l62 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1820 530 0 1 {name=l63 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1 fin: loop gate, on while the slave holds} 1870 490 0 0 0.2 0.2 {}
