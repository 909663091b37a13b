v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
des_stop.sch    STOP detector with tracking tap correction
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=tap}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vrefp}
C {opin.sym} -400 80 0 0 {name=p3 lab=stop}
C {opin.sym} -400 120 0 0 {name=p4 lab=stopb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {starved rise, tracks the unit delay} 0 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -200 0 0 {name=PR model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {6 fins: switch, stronger than the starving device} 70 -210 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -100 0 0 {name=PS model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {12 fins: starving, sets the tap correction (0.4 UI)} 70 -110 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 0 0 0 {name=NR model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: unstarved fall, STOP drops fast at the clear} 70 -10 0 0 0.2 0.2 {}
T {restore} 900 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 900 -200 0 0 {name=P1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 -170 0 1 {name=l13 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 880 -200 0 0 {name=l14 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {4 fins: squares the starved ramp, drives the select gate} 970 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 -100 0 0 {name=N1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 -130 0 1 {name=l17 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 880 -100 0 0 {name=l18 sig_type=std_logic lab=m}
C {lab_pin.sym} 920 -70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4 fins: as the pmos} 970 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 0 0 0 {name=P2 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 920 30 0 1 {name=l21 sig_type=std_logic lab=stop}
C {lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 920 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {6 fins: drives the freeze gate and capture clock} 970 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 920 70 0 1 {name=l25 sig_type=std_logic lab=stop}
C {lab_pin.sym} 880 100 0 0 {name=l26 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 920 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {3 fins: falling edge is not timed} 970 90 0 0 0.2 0.2 {}
