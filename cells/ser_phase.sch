v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ser_phase.sch    Fine phase delay of the pilot release
================================================================} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=release}
C {ipin.sym} -400 40 0 0 {name=p2 lab=phase0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=phase1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=phase2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phase3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vrefn}
C {opin.sym} -400 240 0 0 {name=p7 lab=sel}
C {opin.sym} -400 280 0 0 {name=p8 lab=selb}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {starved ramp} 0 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -260 0 0 {name=MPR model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l2 sig_type=std_logic lab=release}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 -260 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {6 fins: recharges the ramp with every segment on inside the load window} 70 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -160 0 0 {name=MNS model=nmos_rvt l=20n nfin=31}
C {lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {31 fins: starved on vrefn from the rail, so a segment tracks the trimmed unit; sized for 15 ps either side of code 8 at ss} 70 -170 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -60 0 0 {name=MNI model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 -90 0 1 {name=l9 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=release}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {12 fins: on the ramp side, so the ramp starts by sharing charge with the empty tail; light load on en_boost} 70 -70 0 0 0.2 0.2 {}
T {code inverters} 1000 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1000 -260 0 0 {name=MPB0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 -290 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -260 0 0 {name=l14 sig_type=std_logic lab=phase0}
C {lab_pin.sym} 1020 -230 0 1 {name=l15 sig_type=std_logic lab=phaseb0}
C {lab_pin.sym} 1020 -260 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1 fin: follows the bit's segment count, so the switches' gate coupling moves each phaseb alike} 1070 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 -160 0 0 {name=MNB0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 -190 0 1 {name=l17 sig_type=std_logic lab=phaseb0}
C {lab_pin.sym} 980 -160 0 0 {name=l18 sig_type=std_logic lab=phase0}
C {lab_pin.sym} 1020 -130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1 fin: follows the bit's segment count, so the switches' gate coupling moves each phaseb alike} 1070 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 -60 0 0 {name=MPB1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 -90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -60 0 0 {name=l22 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=phaseb1}
C {lab_pin.sym} 1020 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2 fins: follows the bit's segment count, so the switches' gate coupling moves each phaseb alike} 1070 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 40 0 0 {name=MNB1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 10 0 1 {name=l25 sig_type=std_logic lab=phaseb1}
C {lab_pin.sym} 980 40 0 0 {name=l26 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 1020 70 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l28 sig_type=std_logic lab=vss}
T {2 fins: follows the bit's segment count, so the switches' gate coupling moves each phaseb alike} 1070 30 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 140 0 0 {name=MPB2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 110 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 140 0 0 {name=l30 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 1020 170 0 1 {name=l31 sig_type=std_logic lab=phaseb2}
C {lab_pin.sym} 1020 140 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {4 fins: follows the bit's segment count, so the switches' gate coupling moves each phaseb alike} 1070 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 240 0 0 {name=MNB2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 210 0 1 {name=l33 sig_type=std_logic lab=phaseb2}
C {lab_pin.sym} 980 240 0 0 {name=l34 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 1020 270 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l36 sig_type=std_logic lab=vss}
T {4 fins: follows the bit's segment count, so the switches' gate coupling moves each phaseb alike} 1070 230 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 340 0 0 {name=MPB3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1020 310 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 340 0 0 {name=l38 sig_type=std_logic lab=phase3}
C {lab_pin.sym} 1020 370 0 1 {name=l39 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 1020 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {8 fins: follows the bit's segment count, so the switches' gate coupling moves each phaseb alike} 1070 330 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 440 0 0 {name=MNB3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1020 410 0 1 {name=l41 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 980 440 0 0 {name=l42 sig_type=std_logic lab=phase3}
C {lab_pin.sym} 1020 470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 440 0 1 {name=l44 sig_type=std_logic lab=vss}
T {8 fins: follows the bit's segment count, so the switches' gate coupling moves each phaseb alike} 1070 430 0 0 0.2 0.2 {}
T {load of phase0, 1 segment} 2000 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 2000 -260 0 0 {name=MPW0_0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 -290 0 1 {name=l45 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1980 -260 0 0 {name=l46 sig_type=std_logic lab=phaseb0}
C {lab_pin.sym} 2020 -230 0 1 {name=l47 sig_type=std_logic lab=load0_0}
C {lab_pin.sym} 2020 -260 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 2070 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 -160 0 0 {name=MNC0_0 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2020 -190 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -160 0 0 {name=l50 sig_type=std_logic lab=load0_0}
C {lab_pin.sym} 2020 -130 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -160 0 1 {name=l52 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 2070 -170 0 0 0.2 0.2 {}
T {load of phase1, 2 segments} 3000 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 3000 -260 0 0 {name=MPW1_0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3020 -290 0 1 {name=l53 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2980 -260 0 0 {name=l54 sig_type=std_logic lab=phaseb1}
C {lab_pin.sym} 3020 -230 0 1 {name=l55 sig_type=std_logic lab=load1_0}
C {lab_pin.sym} 3020 -260 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 3070 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 3000 -160 0 0 {name=MNC1_0 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 3020 -190 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 -160 0 0 {name=l58 sig_type=std_logic lab=load1_0}
C {lab_pin.sym} 3020 -130 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -160 0 1 {name=l60 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 3070 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3000 -60 0 0 {name=MPW1_1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3020 -90 0 1 {name=l61 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2980 -60 0 0 {name=l62 sig_type=std_logic lab=phaseb1}
C {lab_pin.sym} 3020 -30 0 1 {name=l63 sig_type=std_logic lab=load1_1}
C {lab_pin.sym} 3020 -60 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 3070 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 3000 40 0 0 {name=MNC1_1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 3020 10 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 40 0 0 {name=l66 sig_type=std_logic lab=load1_1}
C {lab_pin.sym} 3020 70 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 40 0 1 {name=l68 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 3070 30 0 0 0.2 0.2 {}
T {load of phase2, 4 segments} 0 780 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 840 0 0 {name=MPW2_0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 810 0 1 {name=l69 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -20 840 0 0 {name=l70 sig_type=std_logic lab=phaseb2}
C {lab_pin.sym} 20 870 0 1 {name=l71 sig_type=std_logic lab=load2_0}
C {lab_pin.sym} 20 840 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 70 830 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 940 0 0 {name=MNC2_0 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 910 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 940 0 0 {name=l74 sig_type=std_logic lab=load2_0}
C {lab_pin.sym} 20 970 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 940 0 1 {name=l76 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 70 930 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1040 0 0 {name=MPW2_1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1010 0 1 {name=l77 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -20 1040 0 0 {name=l78 sig_type=std_logic lab=phaseb2}
C {lab_pin.sym} 20 1070 0 1 {name=l79 sig_type=std_logic lab=load2_1}
C {lab_pin.sym} 20 1040 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 70 1030 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1140 0 0 {name=MNC2_1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 1110 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1140 0 0 {name=l82 sig_type=std_logic lab=load2_1}
C {lab_pin.sym} 20 1170 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1140 0 1 {name=l84 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 70 1130 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1240 0 0 {name=MPW2_2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1210 0 1 {name=l85 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -20 1240 0 0 {name=l86 sig_type=std_logic lab=phaseb2}
C {lab_pin.sym} 20 1270 0 1 {name=l87 sig_type=std_logic lab=load2_2}
C {lab_pin.sym} 20 1240 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 70 1230 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1340 0 0 {name=MNC2_2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 1310 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1340 0 0 {name=l90 sig_type=std_logic lab=load2_2}
C {lab_pin.sym} 20 1370 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1340 0 1 {name=l92 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 70 1330 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 1440 0 0 {name=MPW2_3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1410 0 1 {name=l93 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -20 1440 0 0 {name=l94 sig_type=std_logic lab=phaseb2}
C {lab_pin.sym} 20 1470 0 1 {name=l95 sig_type=std_logic lab=load2_3}
C {lab_pin.sym} 20 1440 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 70 1430 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1540 0 0 {name=MNC2_3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 1510 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1540 0 0 {name=l98 sig_type=std_logic lab=load2_3}
C {lab_pin.sym} 20 1570 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l100 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 70 1530 0 0 0.2 0.2 {}
T {load of phase3, 8 segments} 1000 780 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1000 840 0 0 {name=MPW3_0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 810 0 1 {name=l101 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 840 0 0 {name=l102 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 1020 870 0 1 {name=l103 sig_type=std_logic lab=load3_0}
C {lab_pin.sym} 1020 840 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 1070 830 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 940 0 0 {name=MNC3_0 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1020 910 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 940 0 0 {name=l106 sig_type=std_logic lab=load3_0}
C {lab_pin.sym} 1020 970 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 940 0 1 {name=l108 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 1070 930 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 1040 0 0 {name=MPW3_1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 1010 0 1 {name=l109 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 1040 0 0 {name=l110 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 1020 1070 0 1 {name=l111 sig_type=std_logic lab=load3_1}
C {lab_pin.sym} 1020 1040 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 1070 1030 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 1140 0 0 {name=MNC3_1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1020 1110 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1140 0 0 {name=l114 sig_type=std_logic lab=load3_1}
C {lab_pin.sym} 1020 1170 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1140 0 1 {name=l116 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 1070 1130 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 1240 0 0 {name=MPW3_2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 1210 0 1 {name=l117 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 1240 0 0 {name=l118 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 1020 1270 0 1 {name=l119 sig_type=std_logic lab=load3_2}
C {lab_pin.sym} 1020 1240 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 1070 1230 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 1340 0 0 {name=MNC3_2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1020 1310 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1340 0 0 {name=l122 sig_type=std_logic lab=load3_2}
C {lab_pin.sym} 1020 1370 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1340 0 1 {name=l124 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 1070 1330 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 1440 0 0 {name=MPW3_3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 1410 0 1 {name=l125 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 1440 0 0 {name=l126 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 1020 1470 0 1 {name=l127 sig_type=std_logic lab=load3_3}
C {lab_pin.sym} 1020 1440 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 1070 1430 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 1540 0 0 {name=MNC3_3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1020 1510 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1540 0 0 {name=l130 sig_type=std_logic lab=load3_3}
C {lab_pin.sym} 1020 1570 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1540 0 1 {name=l132 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 1070 1530 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 1640 0 0 {name=MPW3_4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 1610 0 1 {name=l133 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 1640 0 0 {name=l134 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 1020 1670 0 1 {name=l135 sig_type=std_logic lab=load3_4}
C {lab_pin.sym} 1020 1640 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 1070 1630 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 1740 0 0 {name=MNC3_4 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1020 1710 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1740 0 0 {name=l138 sig_type=std_logic lab=load3_4}
C {lab_pin.sym} 1020 1770 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1740 0 1 {name=l140 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 1070 1730 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 1840 0 0 {name=MPW3_5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 1810 0 1 {name=l141 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 1840 0 0 {name=l142 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 1020 1870 0 1 {name=l143 sig_type=std_logic lab=load3_5}
C {lab_pin.sym} 1020 1840 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 1070 1830 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 1940 0 0 {name=MNC3_5 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1020 1910 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1940 0 0 {name=l146 sig_type=std_logic lab=load3_5}
C {lab_pin.sym} 1020 1970 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1940 0 1 {name=l148 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 1070 1930 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 2040 0 0 {name=MPW3_6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 2010 0 1 {name=l149 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 2040 0 0 {name=l150 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 1020 2070 0 1 {name=l151 sig_type=std_logic lab=load3_6}
C {lab_pin.sym} 1020 2040 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 1070 2030 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 2140 0 0 {name=MNC3_6 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1020 2110 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2140 0 0 {name=l154 sig_type=std_logic lab=load3_6}
C {lab_pin.sym} 1020 2170 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2140 0 1 {name=l156 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 1070 2130 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 2240 0 0 {name=MPW3_7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 2210 0 1 {name=l157 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 2240 0 0 {name=l158 sig_type=std_logic lab=phaseb3}
C {lab_pin.sym} 1020 2270 0 1 {name=l159 sig_type=std_logic lab=load3_7}
C {lab_pin.sym} 1020 2240 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {1 fin: one segment a switch, so every net of a bit is alike and the weights stay binary} 1070 2230 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 2340 0 0 {name=MNC3_7 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1020 2310 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2340 0 0 {name=l162 sig_type=std_logic lab=load3_7}
C {lab_pin.sym} 1020 2370 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2340 0 1 {name=l164 sig_type=std_logic lab=vss}
T {3 fins of gate: the segment's load} 1070 2330 0 0 0.2 0.2 {}
T {select outputs} 2000 780 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 2000 840 0 0 {name=MPO1 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 2020 810 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 840 0 0 {name=l166 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2020 870 0 1 {name=l167 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2020 840 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {6 fins: raises selb early on the falling ramp, and drives sb and the sel stage} 2070 830 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 940 0 0 {name=MNO1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 910 0 1 {name=l169 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1980 940 0 0 {name=l170 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2020 970 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 940 0 1 {name=l172 sig_type=std_logic lab=vss}
T {4 fins: drops selb at load} 2070 930 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2000 1040 0 0 {name=MPO2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 1010 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1040 0 0 {name=l174 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2020 1070 0 1 {name=l175 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2020 1040 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {4 fins: drives s of the precharge mux (2 + 2 fins)} 2070 1030 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 1140 0 0 {name=MNO2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 1110 0 1 {name=l177 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1980 1140 0 0 {name=l178 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2020 1170 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1140 0 1 {name=l180 sig_type=std_logic lab=vss}
T {4 fins: drives s of the precharge mux (2 + 2 fins)} 2070 1130 0 0 0.2 0.2 {}
