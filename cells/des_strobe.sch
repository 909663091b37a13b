v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
des_strobe.sch    Word strobe, delayed from the capture clock
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=cap}
C {opin.sym} -400 40 0 0 {name=p2 lab=strobe}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {delay past the flop outputs} 0 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -200 0 0 {name=P1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=cap}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: delay stage} 70 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -100 0 0 {name=N1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=cap}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: delay stage} 70 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 0 0 0 {name=P2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1 fin: delay stage} 70 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 fin: delay stage} 70 90 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 200 0 0 {name=P3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin: delay stage} 70 190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 300 0 0 {name=N3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1 fin: delay stage} 70 290 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 400 0 0 {name=P4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=s4}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=s3}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: delay stage} 70 390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 500 0 0 {name=N4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 470 0 1 {name=l29 sig_type=std_logic lab=s4}
C {lab_pin.sym} -20 500 0 0 {name=l30 sig_type=std_logic lab=s3}
C {lab_pin.sym} 20 530 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: delay stage} 70 490 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 600 0 0 {name=P5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 630 0 1 {name=l33 sig_type=std_logic lab=s5}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 570 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: delay stage} 70 590 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 700 0 0 {name=N5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=s5}
C {lab_pin.sym} -20 700 0 0 {name=l38 sig_type=std_logic lab=s4}
C {lab_pin.sym} 20 730 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1 fin: delay stage} 70 690 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 800 0 0 {name=P6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 830 0 1 {name=l41 sig_type=std_logic lab=s6}
C {lab_pin.sym} -20 800 0 0 {name=l42 sig_type=std_logic lab=s5}
C {lab_pin.sym} 20 770 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: delay stage} 70 790 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 900 0 0 {name=N6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 1 {name=l45 sig_type=std_logic lab=s6}
C {lab_pin.sym} -20 900 0 0 {name=l46 sig_type=std_logic lab=s5}
C {lab_pin.sym} 20 930 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: delay stage} 70 890 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1000 0 0 {name=P7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1030 0 1 {name=l49 sig_type=std_logic lab=s7}
C {lab_pin.sym} -20 1000 0 0 {name=l50 sig_type=std_logic lab=s6}
C {lab_pin.sym} 20 970 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1 fin: delay stage} 70 990 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1100 0 0 {name=N7 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1070 0 1 {name=l53 sig_type=std_logic lab=s7}
C {lab_pin.sym} -20 1100 0 0 {name=l54 sig_type=std_logic lab=s6}
C {lab_pin.sym} 20 1130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: delay stage} 70 1090 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1200 0 0 {name=P8 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1230 0 1 {name=l57 sig_type=std_logic lab=s8}
C {lab_pin.sym} -20 1200 0 0 {name=l58 sig_type=std_logic lab=s7}
C {lab_pin.sym} 20 1170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1 fin: delay stage} 70 1190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1300 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l61 sig_type=std_logic lab=s8}
C {lab_pin.sym} -20 1300 0 0 {name=l62 sig_type=std_logic lab=s7}
C {lab_pin.sym} 20 1330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1 fin: delay stage} 70 1290 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1400 0 0 {name=P9 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1430 0 1 {name=l65 sig_type=std_logic lab=s9}
C {lab_pin.sym} -20 1400 0 0 {name=l66 sig_type=std_logic lab=s8}
C {lab_pin.sym} 20 1370 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2 fins: drives the output stage} 70 1390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1500 0 0 {name=N9 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1470 0 1 {name=l69 sig_type=std_logic lab=s9}
C {lab_pin.sym} -20 1500 0 0 {name=l70 sig_type=std_logic lab=s8}
C {lab_pin.sym} 20 1530 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {1 fins: as the pmos} 70 1490 0 0 0.2 0.2 {}
T {output} 900 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 900 -200 0 0 {name=P10 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 920 -170 0 1 {name=l73 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 880 -200 0 0 {name=l74 sig_type=std_logic lab=s9}
C {lab_pin.sym} 920 -230 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {6 fins: drives the retimer write enable} 970 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 -100 0 0 {name=N10 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 920 -130 0 1 {name=l77 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 880 -100 0 0 {name=l78 sig_type=std_logic lab=s9}
C {lab_pin.sym} 920 -70 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l80 sig_type=std_logic lab=vss}
T {3 fins: falling edge is not timed} 970 -110 0 0 0.2 0.2 {}
