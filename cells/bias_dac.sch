v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
bias_dac.sch    6-bit geometric current DAC and reference outputs
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=c0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=c1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=c2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=c3}
C {ipin.sym} -400 200 0 0 {name=p6 lab=c4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=c5}
C {ipin.sym} -400 280 0 0 {name=p8 lab=en}
C {opin.sym} -400 320 0 0 {name=p9 lab=vrefn}
C {opin.sym} -400 360 0 0 {name=p10 lab=vrefp}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {code inverters} 0 -690 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 0 -600 0 0 {name=MI0P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=c0b}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: logic inverter} 70 -610 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -490 0 0 {name=MI0N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -520 0 1 {name=l5 sig_type=std_logic lab=c0b}
C {lab_pin.sym} -20 -490 0 0 {name=l6 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 -460 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -490 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: logic inverter} 70 -500 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -380 0 0 {name=MI1P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -350 0 1 {name=l9 sig_type=std_logic lab=c1b}
C {lab_pin.sym} -20 -380 0 0 {name=l10 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 -410 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -380 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1 fin: logic inverter} 70 -390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -270 0 0 {name=MI1N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -300 0 1 {name=l13 sig_type=std_logic lab=c1b}
C {lab_pin.sym} -20 -270 0 0 {name=l14 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 -240 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -270 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 fin: logic inverter} 70 -280 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -160 0 0 {name=MI2P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l17 sig_type=std_logic lab=c2b}
C {lab_pin.sym} -20 -160 0 0 {name=l18 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 -190 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1 fin: logic inverter} 70 -170 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -50 0 0 {name=MI2N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -80 0 1 {name=l21 sig_type=std_logic lab=c2b}
C {lab_pin.sym} -20 -50 0 0 {name=l22 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 -20 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1 fin: logic inverter} 70 -60 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 60 0 0 {name=MI3P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 90 0 1 {name=l25 sig_type=std_logic lab=c3b}
C {lab_pin.sym} -20 60 0 0 {name=l26 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: logic inverter} 70 50 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 170 0 0 {name=MI3N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 140 0 1 {name=l29 sig_type=std_logic lab=c3b}
C {lab_pin.sym} -20 170 0 0 {name=l30 sig_type=std_logic lab=c3}
C {lab_pin.sym} 20 200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: logic inverter} 70 160 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 280 0 0 {name=MI4P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 310 0 1 {name=l33 sig_type=std_logic lab=c4b}
C {lab_pin.sym} -20 280 0 0 {name=l34 sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1 fin: logic inverter} 70 270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 390 0 0 {name=MI4N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 360 0 1 {name=l37 sig_type=std_logic lab=c4b}
C {lab_pin.sym} -20 390 0 0 {name=l38 sig_type=std_logic lab=c4}
C {lab_pin.sym} 20 420 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1 fin: logic inverter} 70 380 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 500 0 0 {name=MI5P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 530 0 1 {name=l41 sig_type=std_logic lab=c5b}
C {lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=c5}
C {lab_pin.sym} 20 470 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: logic inverter} 70 490 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 610 0 0 {name=MI5N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 580 0 1 {name=l45 sig_type=std_logic lab=c5b}
C {lab_pin.sym} -20 610 0 0 {name=l46 sig_type=std_logic lab=c5}
C {lab_pin.sym} 20 640 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 610 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: logic inverter} 70 600 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1100 -600 0 0 {name=MI6P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1120 -570 0 1 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1080 -600 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 -630 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1 fin: logic inverter} 1170 -610 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1100 -490 0 0 {name=MI6N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1120 -520 0 1 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1080 -490 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 -460 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -490 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: logic inverter} 1170 -500 0 0 0.2 0.2 {}
T {c5: x1.76} 2200 -690 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 2200 -600 0 0 {name=MA0A model=nmos_rvt l=20n nfin=22}
C {lab_pin.sym} 2220 -630 0 1 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2180 -600 0 0 {name=l58 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2220 -570 0 1 {name=l59 sig_type=std_logic lab=ma0_mid}
C {lab_pin.sym} 2220 -600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {stacked 22 fins: input diode, the paper's M4} 2270 -610 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 -490 0 0 {name=MA0B model=nmos_rvt l=20n nfin=22}
C {lab_pin.sym} 2220 -520 0 1 {name=l61 sig_type=std_logic lab=ma0_mid}
C {lab_pin.sym} 2180 -490 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2220 -460 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -490 0 1 {name=l64 sig_type=std_logic lab=vss}
T {lower half of the stack} 2270 -500 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 -380 0 0 {name=MA1A model=nmos_rvt l=20n nfin=22}
C {lab_pin.sym} 2220 -410 0 1 {name=l65 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 2180 -380 0 0 {name=l66 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2220 -350 0 1 {name=l67 sig_type=std_logic lab=ma1_mid}
C {lab_pin.sym} 2220 -380 0 1 {name=l68 sig_type=std_logic lab=vss}
T {stacked 22 fins: base copy} 2270 -390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 -270 0 0 {name=MA1B model=nmos_rvt l=20n nfin=22}
C {lab_pin.sym} 2220 -300 0 1 {name=l69 sig_type=std_logic lab=ma1_mid}
C {lab_pin.sym} 2180 -270 0 0 {name=l70 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2220 -240 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -270 0 1 {name=l72 sig_type=std_logic lab=vss}
T {lower half of the stack} 2270 -280 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 -160 0 0 {name=MA2A model=nmos_rvt l=20n nfin=19}
C {lab_pin.sym} 2220 -190 0 1 {name=l73 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 2180 -160 0 0 {name=l74 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 2220 -130 0 1 {name=l75 sig_type=std_logic lab=ma2_mid}
C {lab_pin.sym} 2220 -160 0 1 {name=l76 sig_type=std_logic lab=vss}
T {stacked 19 fins: c5 leg, 19/22 sized from the sweep} 2270 -170 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 -50 0 0 {name=MA2B model=nmos_rvt l=20n nfin=19}
C {lab_pin.sym} 2220 -80 0 1 {name=l77 sig_type=std_logic lab=ma2_mid}
C {lab_pin.sym} 2180 -50 0 0 {name=l78 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 2220 -20 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -50 0 1 {name=l80 sig_type=std_logic lab=vss}
T {lower half of the stack} 2270 -60 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 60 0 0 {name=MSAN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 30 0 1 {name=l81 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2180 60 0 0 {name=l82 sig_type=std_logic lab=c5}
C {lab_pin.sym} 2220 90 0 1 {name=l83 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 2220 60 0 1 {name=l84 sig_type=std_logic lab=vss}
T {1 fin: gate switch} 2270 50 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2200 170 0 0 {name=MSAP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 200 0 1 {name=l85 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2180 170 0 0 {name=l86 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 2220 140 0 1 {name=l87 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 2220 170 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {1 fin: gate switch} 2270 160 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 280 0 0 {name=MSAZ model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 250 0 1 {name=l89 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 2180 280 0 0 {name=l90 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 2220 310 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 280 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1 fin: turns the leg off} 2270 270 0 0 0.2 0.2 {}
T {c4: x1.33} 3300 -690 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 3300 -600 0 0 {name=MB0A model=pmos_rvt l=20n nfin=28}
C {lab_pin.sym} 3320 -570 0 1 {name=l93 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 3280 -600 0 0 {name=l94 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 3320 -630 0 1 {name=l95 sig_type=std_logic lab=mb0_mid}
C {lab_pin.sym} 3320 -600 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {stacked 28 fins: diode} 3370 -610 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3300 -490 0 0 {name=MB0B model=pmos_rvt l=20n nfin=28}
C {lab_pin.sym} 3320 -460 0 1 {name=l97 sig_type=std_logic lab=mb0_mid}
C {lab_pin.sym} 3280 -490 0 0 {name=l98 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 3320 -520 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -490 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {lower half of the stack} 3370 -500 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3300 -380 0 0 {name=MB1A model=pmos_rvt l=20n nfin=28}
C {lab_pin.sym} 3320 -350 0 1 {name=l101 sig_type=std_logic lab=stage_c}
C {lab_pin.sym} 3280 -380 0 0 {name=l102 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 3320 -410 0 1 {name=l103 sig_type=std_logic lab=mb1_mid}
C {lab_pin.sym} 3320 -380 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {stacked 28 fins: base copy} 3370 -390 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3300 -270 0 0 {name=MB1B model=pmos_rvt l=20n nfin=28}
C {lab_pin.sym} 3320 -240 0 1 {name=l105 sig_type=std_logic lab=mb1_mid}
C {lab_pin.sym} 3280 -270 0 0 {name=l106 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 3320 -300 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -270 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {lower half of the stack} 3370 -280 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3300 -160 0 0 {name=MB2A model=pmos_rvt l=20n nfin=10}
C {lab_pin.sym} 3320 -130 0 1 {name=l109 sig_type=std_logic lab=stage_c}
C {lab_pin.sym} 3280 -160 0 0 {name=l110 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3320 -190 0 1 {name=l111 sig_type=std_logic lab=mb2_mid}
C {lab_pin.sym} 3320 -160 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {stacked 10 fins: c4 leg, 10/28 sized from the sweep} 3370 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3300 -50 0 0 {name=MB2B model=pmos_rvt l=20n nfin=10}
C {lab_pin.sym} 3320 -20 0 1 {name=l113 sig_type=std_logic lab=mb2_mid}
C {lab_pin.sym} 3280 -50 0 0 {name=l114 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3320 -80 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -50 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {lower half of the stack} 3370 -60 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 3300 60 0 0 {name=MSBN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3320 30 0 1 {name=l117 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 3280 60 0 0 {name=l118 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3320 90 0 1 {name=l119 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3320 60 0 1 {name=l120 sig_type=std_logic lab=vss}
T {1 fin: gate switch} 3370 50 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3300 170 0 0 {name=MSBP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3320 200 0 1 {name=l121 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 3280 170 0 0 {name=l122 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 3320 140 0 1 {name=l123 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3320 170 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {1 fin: gate switch} 3370 160 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 3300 280 0 0 {name=MSBZ model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3320 310 0 1 {name=l125 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3280 280 0 0 {name=l126 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3320 250 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 280 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {1 fin: turns the leg off} 3370 270 0 0 0.2 0.2 {}
T {c3: x1.15} 4400 -690 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 4400 -600 0 0 {name=MC0A model=nmos_rvt l=20n nfin=25}
C {lab_pin.sym} 4420 -630 0 1 {name=l129 sig_type=std_logic lab=stage_c}
C {lab_pin.sym} 4380 -600 0 0 {name=l130 sig_type=std_logic lab=stage_c}
C {lab_pin.sym} 4420 -570 0 1 {name=l131 sig_type=std_logic lab=mc0_mid}
C {lab_pin.sym} 4420 -600 0 1 {name=l132 sig_type=std_logic lab=vss}
T {stacked 25 fins: diode} 4470 -610 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4400 -490 0 0 {name=MC0B model=nmos_rvt l=20n nfin=25}
C {lab_pin.sym} 4420 -520 0 1 {name=l133 sig_type=std_logic lab=mc0_mid}
C {lab_pin.sym} 4380 -490 0 0 {name=l134 sig_type=std_logic lab=stage_c}
C {lab_pin.sym} 4420 -460 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 -490 0 1 {name=l136 sig_type=std_logic lab=vss}
T {lower half of the stack} 4470 -500 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4400 -380 0 0 {name=MC1A model=nmos_rvt l=20n nfin=25}
C {lab_pin.sym} 4420 -410 0 1 {name=l137 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 4380 -380 0 0 {name=l138 sig_type=std_logic lab=stage_c}
C {lab_pin.sym} 4420 -350 0 1 {name=l139 sig_type=std_logic lab=mc1_mid}
C {lab_pin.sym} 4420 -380 0 1 {name=l140 sig_type=std_logic lab=vss}
T {stacked 25 fins: base copy} 4470 -390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4400 -270 0 0 {name=MC1B model=nmos_rvt l=20n nfin=25}
C {lab_pin.sym} 4420 -300 0 1 {name=l141 sig_type=std_logic lab=mc1_mid}
C {lab_pin.sym} 4380 -270 0 0 {name=l142 sig_type=std_logic lab=stage_c}
C {lab_pin.sym} 4420 -240 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 -270 0 1 {name=l144 sig_type=std_logic lab=vss}
T {lower half of the stack} 4470 -280 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4400 -160 0 0 {name=MC2A model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 4420 -190 0 1 {name=l145 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 4380 -160 0 0 {name=l146 sig_type=std_logic lab=gate_c}
C {lab_pin.sym} 4420 -130 0 1 {name=l147 sig_type=std_logic lab=mc2_mid}
C {lab_pin.sym} 4420 -160 0 1 {name=l148 sig_type=std_logic lab=vss}
T {stacked 4 fins: c3 leg, 4/25 = 8 fine steps} 4470 -170 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4400 -50 0 0 {name=MC2B model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 4420 -80 0 1 {name=l149 sig_type=std_logic lab=mc2_mid}
C {lab_pin.sym} 4380 -50 0 0 {name=l150 sig_type=std_logic lab=gate_c}
C {lab_pin.sym} 4420 -20 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 -50 0 1 {name=l152 sig_type=std_logic lab=vss}
T {lower half of the stack} 4470 -60 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4400 60 0 0 {name=MSCN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4420 30 0 1 {name=l153 sig_type=std_logic lab=stage_c}
C {lab_pin.sym} 4380 60 0 0 {name=l154 sig_type=std_logic lab=c3}
C {lab_pin.sym} 4420 90 0 1 {name=l155 sig_type=std_logic lab=gate_c}
C {lab_pin.sym} 4420 60 0 1 {name=l156 sig_type=std_logic lab=vss}
T {1 fin: gate switch} 4470 50 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 4400 170 0 0 {name=MSCP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4420 200 0 1 {name=l157 sig_type=std_logic lab=stage_c}
C {lab_pin.sym} 4380 170 0 0 {name=l158 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 4420 140 0 1 {name=l159 sig_type=std_logic lab=gate_c}
C {lab_pin.sym} 4420 170 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {1 fin: gate switch} 4470 160 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 4400 280 0 0 {name=MSCZ model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4420 250 0 1 {name=l161 sig_type=std_logic lab=gate_c}
C {lab_pin.sym} 4380 280 0 0 {name=l162 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 4420 310 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 280 0 1 {name=l164 sig_type=std_logic lab=vss}
T {1 fin: turns the leg off} 4470 270 0 0 0.2 0.2 {}
T {c2..c0: fine steps of 1/52} 5500 -690 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 5500 -600 0 0 {name=MD0A model=pmos_rvt l=20n nfin=52}
C {lab_pin.sym} 5520 -570 0 1 {name=l165 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 5480 -600 0 0 {name=l166 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 5520 -630 0 1 {name=l167 sig_type=std_logic lab=md0_mid}
C {lab_pin.sym} 5520 -600 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {stacked 52 fins: diode, one fin is one fine step} 5570 -610 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 -490 0 0 {name=MD0B model=pmos_rvt l=20n nfin=52}
C {lab_pin.sym} 5520 -460 0 1 {name=l169 sig_type=std_logic lab=md0_mid}
C {lab_pin.sym} 5480 -490 0 0 {name=l170 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 5520 -520 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 -490 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {lower half of the stack} 5570 -500 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 -380 0 0 {name=MD1A model=pmos_rvt l=20n nfin=208}
C {lab_pin.sym} 5520 -350 0 1 {name=l173 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5480 -380 0 0 {name=l174 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 5520 -410 0 1 {name=l175 sig_type=std_logic lab=md1_mid}
C {lab_pin.sym} 5520 -380 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {stacked 208 fins: base copy to vrefn, four times the diode} 5570 -390 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 -270 0 0 {name=MD1B model=pmos_rvt l=20n nfin=208}
C {lab_pin.sym} 5520 -240 0 1 {name=l177 sig_type=std_logic lab=md1_mid}
C {lab_pin.sym} 5480 -270 0 0 {name=l178 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 5520 -300 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 -270 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {lower half of the stack} 5570 -280 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 -160 0 0 {name=MD2A model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 5520 -130 0 1 {name=l181 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5480 -160 0 0 {name=l182 sig_type=std_logic lab=gate_0}
C {lab_pin.sym} 5520 -190 0 1 {name=l183 sig_type=std_logic lab=md2_mid}
C {lab_pin.sym} 5520 -160 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {stacked 4 fins: c0 leg} 5570 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 -50 0 0 {name=MD2B model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 5520 -20 0 1 {name=l185 sig_type=std_logic lab=md2_mid}
C {lab_pin.sym} 5480 -50 0 0 {name=l186 sig_type=std_logic lab=gate_0}
C {lab_pin.sym} 5520 -80 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 -50 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {lower half of the stack} 5570 -60 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 60 0 0 {name=MD3A model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 5520 90 0 1 {name=l189 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5480 60 0 0 {name=l190 sig_type=std_logic lab=gate_1}
C {lab_pin.sym} 5520 30 0 1 {name=l191 sig_type=std_logic lab=md3_mid}
C {lab_pin.sym} 5520 60 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {stacked 8 fins: c1 leg} 5570 50 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 170 0 0 {name=MD3B model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 5520 200 0 1 {name=l193 sig_type=std_logic lab=md3_mid}
C {lab_pin.sym} 5480 170 0 0 {name=l194 sig_type=std_logic lab=gate_1}
C {lab_pin.sym} 5520 140 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 170 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {lower half of the stack} 5570 160 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 280 0 0 {name=MD4A model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 5520 310 0 1 {name=l197 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 5480 280 0 0 {name=l198 sig_type=std_logic lab=gate_2}
C {lab_pin.sym} 5520 250 0 1 {name=l199 sig_type=std_logic lab=md4_mid}
C {lab_pin.sym} 5520 280 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {stacked 16 fins: c2 leg} 5570 270 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 390 0 0 {name=MD4B model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 5520 420 0 1 {name=l201 sig_type=std_logic lab=md4_mid}
C {lab_pin.sym} 5480 390 0 0 {name=l202 sig_type=std_logic lab=gate_2}
C {lab_pin.sym} 5520 360 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 390 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {lower half of the stack} 5570 380 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 500 0 0 {name=MD5A model=pmos_rvt l=20n nfin=208}
C {lab_pin.sym} 5520 530 0 1 {name=l205 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 5480 500 0 0 {name=l206 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 5520 470 0 1 {name=l207 sig_type=std_logic lab=md5_mid}
C {lab_pin.sym} 5520 500 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {stacked 208 fins: base copy to the vrefp path, four times the diode} 5570 490 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 5500 610 0 0 {name=MD5B model=pmos_rvt l=20n nfin=208}
C {lab_pin.sym} 5520 640 0 1 {name=l209 sig_type=std_logic lab=md5_mid}
C {lab_pin.sym} 5480 610 0 0 {name=l210 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 5520 580 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 610 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {lower half of the stack} 5570 600 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 -600 0 0 {name=MD6A model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 6620 -570 0 1 {name=l213 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 6580 -600 0 0 {name=l214 sig_type=std_logic lab=gate_0}
C {lab_pin.sym} 6620 -630 0 1 {name=l215 sig_type=std_logic lab=md6_mid}
C {lab_pin.sym} 6620 -600 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {stacked 4 fins: c0 leg} 6670 -610 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 -490 0 0 {name=MD6B model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 6620 -460 0 1 {name=l217 sig_type=std_logic lab=md6_mid}
C {lab_pin.sym} 6580 -490 0 0 {name=l218 sig_type=std_logic lab=gate_0}
C {lab_pin.sym} 6620 -520 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6620 -490 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {lower half of the stack} 6670 -500 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 -380 0 0 {name=MD7A model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 6620 -350 0 1 {name=l221 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 6580 -380 0 0 {name=l222 sig_type=std_logic lab=gate_1}
C {lab_pin.sym} 6620 -410 0 1 {name=l223 sig_type=std_logic lab=md7_mid}
C {lab_pin.sym} 6620 -380 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {stacked 8 fins: c1 leg} 6670 -390 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 -270 0 0 {name=MD7B model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 6620 -240 0 1 {name=l225 sig_type=std_logic lab=md7_mid}
C {lab_pin.sym} 6580 -270 0 0 {name=l226 sig_type=std_logic lab=gate_1}
C {lab_pin.sym} 6620 -300 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6620 -270 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {lower half of the stack} 6670 -280 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 -160 0 0 {name=MD8A model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 6620 -130 0 1 {name=l229 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 6580 -160 0 0 {name=l230 sig_type=std_logic lab=gate_2}
C {lab_pin.sym} 6620 -190 0 1 {name=l231 sig_type=std_logic lab=md8_mid}
C {lab_pin.sym} 6620 -160 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {stacked 16 fins: c2 leg} 6670 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 -50 0 0 {name=MD8B model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 6620 -20 0 1 {name=l233 sig_type=std_logic lab=md8_mid}
C {lab_pin.sym} 6580 -50 0 0 {name=l234 sig_type=std_logic lab=gate_2}
C {lab_pin.sym} 6620 -80 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6620 -50 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {lower half of the stack} 6670 -60 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 6600 60 0 0 {name=MS0N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 6620 30 0 1 {name=l237 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 6580 60 0 0 {name=l238 sig_type=std_logic lab=c0}
C {lab_pin.sym} 6620 90 0 1 {name=l239 sig_type=std_logic lab=gate_0}
C {lab_pin.sym} 6620 60 0 1 {name=l240 sig_type=std_logic lab=vss}
T {1 fin: gate switch} 6670 50 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 170 0 0 {name=MS0P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 6620 200 0 1 {name=l241 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 6580 170 0 0 {name=l242 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 6620 140 0 1 {name=l243 sig_type=std_logic lab=gate_0}
C {lab_pin.sym} 6620 170 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {1 fin: gate switch} 6670 160 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 280 0 0 {name=MS0Z model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 6620 310 0 1 {name=l245 sig_type=std_logic lab=gate_0}
C {lab_pin.sym} 6580 280 0 0 {name=l246 sig_type=std_logic lab=c0}
C {lab_pin.sym} 6620 250 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6620 280 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {1 fin: turns the leg off} 6670 270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 6600 390 0 0 {name=MS1N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 6620 360 0 1 {name=l249 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 6580 390 0 0 {name=l250 sig_type=std_logic lab=c1}
C {lab_pin.sym} 6620 420 0 1 {name=l251 sig_type=std_logic lab=gate_1}
C {lab_pin.sym} 6620 390 0 1 {name=l252 sig_type=std_logic lab=vss}
T {1 fin: gate switch} 6670 380 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 500 0 0 {name=MS1P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 6620 530 0 1 {name=l253 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 6580 500 0 0 {name=l254 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 6620 470 0 1 {name=l255 sig_type=std_logic lab=gate_1}
C {lab_pin.sym} 6620 500 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {1 fin: gate switch} 6670 490 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 6600 610 0 0 {name=MS1Z model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 6620 640 0 1 {name=l257 sig_type=std_logic lab=gate_1}
C {lab_pin.sym} 6580 610 0 0 {name=l258 sig_type=std_logic lab=c1}
C {lab_pin.sym} 6620 580 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6620 610 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {1 fin: turns the leg off} 6670 600 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 7700 -600 0 0 {name=MS2N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 7720 -630 0 1 {name=l261 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 7680 -600 0 0 {name=l262 sig_type=std_logic lab=c2}
C {lab_pin.sym} 7720 -570 0 1 {name=l263 sig_type=std_logic lab=gate_2}
C {lab_pin.sym} 7720 -600 0 1 {name=l264 sig_type=std_logic lab=vss}
T {1 fin: gate switch} 7770 -610 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 7700 -490 0 0 {name=MS2P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 7720 -460 0 1 {name=l265 sig_type=std_logic lab=stage_d}
C {lab_pin.sym} 7680 -490 0 0 {name=l266 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 7720 -520 0 1 {name=l267 sig_type=std_logic lab=gate_2}
C {lab_pin.sym} 7720 -490 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {1 fin: gate switch} 7770 -500 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 7700 -380 0 0 {name=MS2Z model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 7720 -350 0 1 {name=l269 sig_type=std_logic lab=gate_2}
C {lab_pin.sym} 7680 -380 0 0 {name=l270 sig_type=std_logic lab=c2}
C {lab_pin.sym} 7720 -410 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7720 -380 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {1 fin: turns the leg off} 7770 -390 0 0 0.2 0.2 {}
T {outputs} 8800 -690 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 8800 -600 0 0 {name=MNE model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 8820 -630 0 1 {name=l273 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 8780 -600 0 0 {name=l274 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 8820 -570 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8820 -600 0 1 {name=l276 sig_type=std_logic lab=vss}
T {64 fins single: starving nmos carries 32/64 of this current; wide for a low output resistance} 8870 -610 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 8800 -490 0 0 {name=MG0A model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 8820 -520 0 1 {name=l277 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 8780 -490 0 0 {name=l278 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 8820 -460 0 1 {name=l279 sig_type=std_logic lab=mg0_mid}
C {lab_pin.sym} 8820 -490 0 1 {name=l280 sig_type=std_logic lab=vss}
T {stacked 64 fins: diode of the vrefp path} 8870 -500 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 8800 -380 0 0 {name=MG0B model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 8820 -410 0 1 {name=l281 sig_type=std_logic lab=mg0_mid}
C {lab_pin.sym} 8780 -380 0 0 {name=l282 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 8820 -350 0 1 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8820 -380 0 1 {name=l284 sig_type=std_logic lab=vss}
T {lower half of the stack} 8870 -390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 8800 -270 0 0 {name=MG1A model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 8820 -300 0 1 {name=l285 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 8780 -270 0 0 {name=l286 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 8820 -240 0 1 {name=l287 sig_type=std_logic lab=mg1_mid}
C {lab_pin.sym} 8820 -270 0 1 {name=l288 sig_type=std_logic lab=vss}
T {stacked 64 fins: sinks the vrefp diode current} 8870 -280 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 8800 -160 0 0 {name=MG1B model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 8820 -190 0 1 {name=l289 sig_type=std_logic lab=mg1_mid}
C {lab_pin.sym} 8780 -160 0 0 {name=l290 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 8820 -130 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8820 -160 0 1 {name=l292 sig_type=std_logic lab=vss}
T {lower half of the stack} 8870 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 8800 -50 0 0 {name=MPF model=pmos_rvt l=20n nfin=60}
C {lab_pin.sym} 8820 -20 0 1 {name=l293 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 8780 -50 0 0 {name=l294 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 8820 -80 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8820 -50 0 1 {name=l296 sig_type=std_logic lab=vdd}
T {60 fins single: starving pmos carries 32/60 of this current; wide for a low output resistance} 8870 -60 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 8800 60 0 0 {name=MQN model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 8820 30 0 1 {name=l297 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 8780 60 0 0 {name=l298 sig_type=std_logic lab=enb}
C {lab_pin.sym} 8820 90 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8820 60 0 1 {name=l300 sig_type=std_logic lab=vss}
T {1 fin: pulls vrefn down when disabled, too weak against the DAC's mirrors to clamp it} 8870 50 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 8800 170 0 0 {name=MQP model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 8820 200 0 1 {name=l301 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 8780 170 0 0 {name=l302 sig_type=std_logic lab=en}
C {lab_pin.sym} 8820 140 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8820 170 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {1 fin: pulls vrefp up when disabled, too weak against the DAC's mirrors to clamp it} 8870 160 0 0 0.2 0.2 {}
T {Coarse bits multiply the current (c5 x1.76, c4 x1.33, c3 x1.15) and the fine bits add
steps of 1/52 of the segment current, so every code moves the current by about 1.8 %
and the unit delay by about 1 %. Every mirror is stacked: without stacks DIBL pulled the
coarse ratios 10 to 25 % low and the gain moved with corner. The output copies are four times
the segment diode, so the references of all 17 lanes (about 9 pF on the receive die) settle
within the 16 word clocks that the logic waits after a code change.} 0 900 0 0 0.25 0.25 {}
