v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ser_en_driver.sch    Select and boost drivers of the chain
================================================================} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en_select}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en_boost}
C {opin.sym} -400 80 0 0 {name=p3 lab=sel}
C {opin.sym} -400 120 0 0 {name=p4 lab=selb}
C {opin.sym} -400 160 0 0 {name=p5 lab=boost}
C {opin.sym} -400 200 0 0 {name=p6 lab=boostb}
C {opin.sym} -400 240 0 0 {name=p7 lab=sel_precharge}
C {opin.sym} -400 280 0 0 {name=p8 lab=selb_precharge}
C {ipin.sym} -400 320 0 0 {name=p9 lab=en_keep}
C {opin.sym} -400 360 0 0 {name=p10 lab=keep}
C {opin.sym} -400 400 0 0 {name=p11 lab=keepb}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {select} 0 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -260 0 0 {name=MP1 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=select_1}
C {lab_pin.sym} -20 -260 0 0 {name=l2 sig_type=std_logic lab=en_select}
C {lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -260 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {8 fins: fan-out 2} 70 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -160 0 0 {name=MN1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=select_1}
C {lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=en_select}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8 fins: fan-out 2} 70 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -60 0 0 {name=MP2 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=select_2}
C {lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=select_1}
C {lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {12 fins: fast edge into the sel driver} 70 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 40 0 0 {name=MN2 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 10 0 1 {name=l13 sig_type=std_logic lab=select_2}
C {lab_pin.sym} -20 40 0 0 {name=l14 sig_type=std_logic lab=select_1}
C {lab_pin.sym} 20 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {12 fins: fast edge into the sel driver} 70 30 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 140 0 0 {name=MP3 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=sel}
C {lab_pin.sym} -20 140 0 0 {name=l18 sig_type=std_logic lab=select_2}
C {lab_pin.sym} 20 110 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {16 fins: ten muxes, fan-out 3} 70 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 240 0 0 {name=MN3 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 20 210 0 1 {name=l21 sig_type=std_logic lab=sel}
C {lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=select_2}
C {lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {16 fins: ten muxes, fan-out 3} 70 230 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 340 0 0 {name=MP4 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=selb}
C {lab_pin.sym} -20 340 0 0 {name=l26 sig_type=std_logic lab=select_1}
C {lab_pin.sym} 20 310 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {6 fins: one stage less, sized to switch with sel} 70 330 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 440 0 0 {name=MN4 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 20 410 0 1 {name=l29 sig_type=std_logic lab=selb}
C {lab_pin.sym} -20 440 0 0 {name=l30 sig_type=std_logic lab=select_1}
C {lab_pin.sym} 20 470 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l32 sig_type=std_logic lab=vss}
T {6 fins: one stage less, sized to switch with sel} 70 430 0 0 0.2 0.2 {}
T {select of the precharge unit} 1000 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1000 -260 0 0 {name=MP5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 sig_type=std_logic lab=sel_precharge}
C {lab_pin.sym} 980 -260 0 0 {name=l34 sig_type=std_logic lab=select_2}
C {lab_pin.sym} 1020 -290 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: one mux} 1070 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 -160 0 0 {name=MN5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 -190 0 1 {name=l37 sig_type=std_logic lab=sel_precharge}
C {lab_pin.sym} 980 -160 0 0 {name=l38 sig_type=std_logic lab=select_2}
C {lab_pin.sym} 1020 -130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -160 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1 fin: one mux} 1070 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 -60 0 0 {name=MP6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 sig_type=std_logic lab=selb_precharge}
C {lab_pin.sym} 980 -60 0 0 {name=l42 sig_type=std_logic lab=select_1}
C {lab_pin.sym} 1020 -90 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -60 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: one mux} 1070 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 40 0 0 {name=MN6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 10 0 1 {name=l45 sig_type=std_logic lab=selb_precharge}
C {lab_pin.sym} 980 40 0 0 {name=l46 sig_type=std_logic lab=select_1}
C {lab_pin.sym} 1020 70 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: one mux} 1070 30 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 140 0 0 {name=MP7 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 1 {name=l49 sig_type=std_logic lab=precharge_trim}
C {lab_pin.sym} 980 140 0 0 {name=l50 sig_type=std_logic lab=selb_precharge}
C {lab_pin.sym} 1020 110 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 140 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {2 fins: load that delays the pilot release} 1070 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 240 0 0 {name=MN7 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 210 0 1 {name=l53 sig_type=std_logic lab=precharge_trim}
C {lab_pin.sym} 980 240 0 0 {name=l54 sig_type=std_logic lab=selb_precharge}
C {lab_pin.sym} 1020 270 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2 fins: load that delays the pilot release} 1070 230 0 0 0.2 0.2 {}
T {boost} 2000 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 2000 -260 0 0 {name=MP8 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 2020 -230 0 1 {name=l57 sig_type=std_logic lab=boost_1}
C {lab_pin.sym} 1980 -260 0 0 {name=l58 sig_type=std_logic lab=en_boost}
C {lab_pin.sym} 2020 -290 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -260 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {16 fins: fan-out 3} 2070 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 -160 0 0 {name=MN8 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 2020 -190 0 1 {name=l61 sig_type=std_logic lab=boost_1}
C {lab_pin.sym} 1980 -160 0 0 {name=l62 sig_type=std_logic lab=en_boost}
C {lab_pin.sym} 2020 -130 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -160 0 1 {name=l64 sig_type=std_logic lab=vss}
T {16 fins: fan-out 3} 2070 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2000 -60 0 0 {name=MP9 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2020 -30 0 1 {name=l65 sig_type=std_logic lab=boost_2}
C {lab_pin.sym} 1980 -60 0 0 {name=l66 sig_type=std_logic lab=boost_1}
C {lab_pin.sym} 2020 -90 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -60 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {32 fins: fan-out 3} 2070 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 40 0 0 {name=MN9 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2020 10 0 1 {name=l69 sig_type=std_logic lab=boost_2}
C {lab_pin.sym} 1980 40 0 0 {name=l70 sig_type=std_logic lab=boost_1}
C {lab_pin.sym} 2020 70 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 40 0 1 {name=l72 sig_type=std_logic lab=vss}
T {32 fins: fan-out 3} 2070 30 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2000 140 0 0 {name=MP10 model=pmos_rvt l=20n nfin=96}
C {lab_pin.sym} 2020 170 0 1 {name=l73 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1980 140 0 0 {name=l74 sig_type=std_logic lab=boost_2}
C {lab_pin.sym} 2020 110 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 140 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {96 fins: 160 boost gates since keep took the output stages; left at its size so boost still closes early} 2070 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 240 0 0 {name=MN10 model=nmos_rvt l=20n nfin=96}
C {lab_pin.sym} 2020 210 0 1 {name=l77 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1980 240 0 0 {name=l78 sig_type=std_logic lab=boost_2}
C {lab_pin.sym} 2020 270 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 240 0 1 {name=l80 sig_type=std_logic lab=vss}
T {96 fins: 160 boost gates since keep took the output stages; left at its size so boost still closes early} 2070 230 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2000 340 0 0 {name=MP11 model=pmos_rvt l=20n nfin=40}
C {lab_pin.sym} 2020 370 0 1 {name=l81 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 1980 340 0 0 {name=l82 sig_type=std_logic lab=boost_1}
C {lab_pin.sym} 2020 310 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 340 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {40 fins: one stage less, sized to switch with boost} 2070 330 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 440 0 0 {name=MN11 model=nmos_rvt l=20n nfin=40}
C {lab_pin.sym} 2020 410 0 1 {name=l85 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 1980 440 0 0 {name=l86 sig_type=std_logic lab=boost_1}
C {lab_pin.sym} 2020 470 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 440 0 1 {name=l88 sig_type=std_logic lab=vss}
T {40 fins: one stage less, sized to switch with boost} 2070 430 0 0 0.2 0.2 {}
T {keep} 3000 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 3000 -260 0 0 {name=MP12 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 3020 -230 0 1 {name=l89 sig_type=std_logic lab=keep_1}
C {lab_pin.sym} 2980 -260 0 0 {name=l90 sig_type=std_logic lab=en_keep}
C {lab_pin.sym} 3020 -290 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -260 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {6 fins: fan-out 4 into keep and keepb} 3070 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 3000 -160 0 0 {name=MN12 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 3020 -190 0 1 {name=l93 sig_type=std_logic lab=keep_1}
C {lab_pin.sym} 2980 -160 0 0 {name=l94 sig_type=std_logic lab=en_keep}
C {lab_pin.sym} 3020 -130 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -160 0 1 {name=l96 sig_type=std_logic lab=vss}
T {6 fins: fan-out 4 into keep and keepb} 3070 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3000 -60 0 0 {name=MP13 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 3020 -30 0 1 {name=l97 sig_type=std_logic lab=keep_2}
C {lab_pin.sym} 2980 -60 0 0 {name=l98 sig_type=std_logic lab=keep_1}
C {lab_pin.sym} 3020 -90 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -60 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {12 fins: fan-out 3} 3070 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 3000 40 0 0 {name=MN13 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 3020 10 0 1 {name=l101 sig_type=std_logic lab=keep_2}
C {lab_pin.sym} 2980 40 0 0 {name=l102 sig_type=std_logic lab=keep_1}
C {lab_pin.sym} 3020 70 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 40 0 1 {name=l104 sig_type=std_logic lab=vss}
T {12 fins: fan-out 3} 3070 30 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3000 140 0 0 {name=MP14 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 3020 170 0 1 {name=l105 sig_type=std_logic lab=keep}
C {lab_pin.sym} 2980 140 0 0 {name=l106 sig_type=std_logic lab=keep_2}
C {lab_pin.sym} 3020 110 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 140 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {32 fins: 80 output-stage boost gates, fan-out 2.5} 3070 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 3000 240 0 0 {name=MN14 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 3020 210 0 1 {name=l109 sig_type=std_logic lab=keep}
C {lab_pin.sym} 2980 240 0 0 {name=l110 sig_type=std_logic lab=keep_2}
C {lab_pin.sym} 3020 270 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 240 0 1 {name=l112 sig_type=std_logic lab=vss}
T {32 fins: 80 output-stage boost gates, fan-out 2.5} 3070 230 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3000 340 0 0 {name=MP15 model=pmos_rvt l=20n nfin=14}
C {lab_pin.sym} 3020 370 0 1 {name=l113 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 2980 340 0 0 {name=l114 sig_type=std_logic lab=keep_1}
C {lab_pin.sym} 3020 310 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 340 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {14 fins: one stage less, sized to switch with keep} 3070 330 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 3000 440 0 0 {name=MN15 model=nmos_rvt l=20n nfin=14}
C {lab_pin.sym} 3020 410 0 1 {name=l117 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 2980 440 0 0 {name=l118 sig_type=std_logic lab=keep_1}
C {lab_pin.sym} 3020 470 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 440 0 1 {name=l120 sig_type=std_logic lab=vss}
T {14 fins: one stage less, sized to switch with keep} 3070 430 0 0 0.2 0.2 {}
