v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
des_freeze.sch    Freeze latch and select drivers
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=stop}
C {ipin.sym} -400 40 0 0 {name=p2 lab=stopb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rel}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst}
C {opin.sym} -400 160 0 0 {name=p5 lab=sel}
C {opin.sym} -400 200 0 0 {name=p6 lab=selb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {inverted controls} 0 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -200 0 0 {name=Pr model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 fin: static reset} 70 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -100 0 0 {name=Nr model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 fin: static reset} 70 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 0 0 0 {name=Pl model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=relb}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=rel}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {6 fins: drives the release pull-up of selb} 70 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 100 0 0 {name=Nl model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=relb}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=rel}
C {lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4 fins: as the pmos} 70 90 0 0 0.2 0.2 {}
T {freeze latch, reset first} 900 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 900 -200 0 0 {name=Pq1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 -170 0 1 {name=l17 sig_type=std_logic lab=yq}
C {lab_pin.sym} 880 -200 0 0 {name=l18 sig_type=std_logic lab=stop}
C {lab_pin.sym} 920 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 fins: small latch} 970 -210 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 -100 0 0 {name=Pq2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 -70 0 1 {name=l21 sig_type=std_logic lab=setb}
C {lab_pin.sym} 880 -100 0 0 {name=l22 sig_type=std_logic lab=frz}
C {lab_pin.sym} 920 -130 0 1 {name=l23 sig_type=std_logic lab=yq}
C {lab_pin.sym} 920 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2 fins: small latch} 970 -110 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 0 0 0 {name=Nq1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=setb}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=stop}
C {lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 fin: small latch} 970 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 100 0 0 {name=Nq2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 70 0 1 {name=l29 sig_type=std_logic lab=setb}
C {lab_pin.sym} 880 100 0 0 {name=l30 sig_type=std_logic lab=frz}
C {lab_pin.sym} 920 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: small latch} 970 90 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 200 0 0 {name=Pf1 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=yf1}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 170 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {4 fins: three in series drive the latch output} 970 190 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 300 0 0 {name=Pf2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 330 0 1 {name=l37 sig_type=std_logic lab=yf2}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=rel}
C {lab_pin.sym} 920 270 0 1 {name=l39 sig_type=std_logic lab=yf1}
C {lab_pin.sym} 920 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {4 fins: as Pf1} 970 290 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 400 0 0 {name=Pf3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 430 0 1 {name=l41 sig_type=std_logic lab=frz}
C {lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=setb}
C {lab_pin.sym} 920 370 0 1 {name=l43 sig_type=std_logic lab=yf2}
C {lab_pin.sym} 920 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {4 fins: as Pf1} 970 390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 500 0 0 {name=Nf1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 470 0 1 {name=l45 sig_type=std_logic lab=frz}
C {lab_pin.sym} 880 500 0 0 {name=l46 sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 530 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1 fin: reset} 970 490 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 600 0 0 {name=Nf2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 570 0 1 {name=l49 sig_type=std_logic lab=frz}
C {lab_pin.sym} 880 600 0 0 {name=l50 sig_type=std_logic lab=rel}
C {lab_pin.sym} 920 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2 fins: release clears the latch quickly} 970 590 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 700 0 0 {name=Nf3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 670 0 1 {name=l53 sig_type=std_logic lab=frz}
C {lab_pin.sym} 880 700 0 0 {name=l54 sig_type=std_logic lab=setb}
C {lab_pin.sym} 920 730 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: hold} 970 690 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 800 0 0 {name=Pb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 830 0 1 {name=l57 sig_type=std_logic lab=frzb}
C {lab_pin.sym} 880 800 0 0 {name=l58 sig_type=std_logic lab=frz}
C {lab_pin.sym} 920 770 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {2 fins: drives the select gate} 970 790 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 900 0 0 {name=Nb model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 870 0 1 {name=l61 sig_type=std_logic lab=frzb}
C {lab_pin.sym} 880 900 0 0 {name=l62 sig_type=std_logic lab=frz}
C {lab_pin.sym} 920 930 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1 fin: as the pmos} 970 890 0 0 0.2 0.2 {}
T {selb = NOT((stop AND NOT rel) OR frz OR rst)} 1800 -260 0 0 0.25 0.25 {}
T {The frz devices sit away from selb, whose falling edge pulled frz below ground through them.} 1800 -230 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 -200 0 0 {name=Ps1 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1820 -170 0 1 {name=l65 sig_type=std_logic lab=ys1}
C {lab_pin.sym} 1780 -200 0 0 {name=l66 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 -230 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {8 fins: series stack drives 9 mux gates} 1870 -210 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 -100 0 0 {name=Ps2 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1820 -70 0 1 {name=l69 sig_type=std_logic lab=ys2}
C {lab_pin.sym} 1780 -100 0 0 {name=l70 sig_type=std_logic lab=frz}
C {lab_pin.sym} 1820 -130 0 1 {name=l71 sig_type=std_logic lab=ys1}
C {lab_pin.sym} 1820 -100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {8 fins: as Ps1} 1870 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 0 0 0 {name=Ps3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1820 30 0 1 {name=l73 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1780 0 0 0 {name=l74 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1820 -30 0 1 {name=l75 sig_type=std_logic lab=ys2}
C {lab_pin.sym} 1820 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {8 fins: as Ps1} 1870 -10 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 100 0 0 {name=Ps4 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1820 130 0 1 {name=l77 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1780 100 0 0 {name=l78 sig_type=std_logic lab=relb}
C {lab_pin.sym} 1820 70 0 1 {name=l79 sig_type=std_logic lab=ys1}
C {lab_pin.sym} 1820 100 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {8 fins: release path, bypasses stop and frz} 1870 90 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 200 0 0 {name=Ns1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1820 170 0 1 {name=l81 sig_type=std_logic lab=ys3}
C {lab_pin.sym} 1780 200 0 0 {name=l82 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1820 230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {8 fins: freeze edge, the timed one} 1870 190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 300 0 0 {name=Ns2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 270 0 1 {name=l85 sig_type=std_logic lab=ys3}
C {lab_pin.sym} 1780 300 0 0 {name=l86 sig_type=std_logic lab=frz}
C {lab_pin.sym} 1820 330 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {4 fins: holds the freeze} 1870 290 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 400 0 0 {name=Ns3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1820 370 0 1 {name=l89 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1780 400 0 0 {name=l90 sig_type=std_logic lab=relb}
C {lab_pin.sym} 1820 430 0 1 {name=l91 sig_type=std_logic lab=ys3}
C {lab_pin.sym} 1820 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {8 fins: in series with the freeze edge} 1870 390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 500 0 0 {name=Ns4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 470 0 1 {name=l93 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1780 500 0 0 {name=l94 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 530 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l96 sig_type=std_logic lab=vss}
T {2 fins: static reset} 1870 490 0 0 0.2 0.2 {}
T {sel = NOT(((stopb AND frzb) OR rel) AND rstb)} 2700 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 2700 -200 0 0 {name=Pi1 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 2720 -170 0 1 {name=l97 sig_type=std_logic lab=yi1}
C {lab_pin.sym} 2680 -200 0 0 {name=l98 sig_type=std_logic lab=rel}
C {lab_pin.sym} 2720 -230 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -200 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {12 fins: series with the freeze edge, drives 9 mux gates} 2770 -210 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2700 -100 0 0 {name=Pi2 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 2720 -70 0 1 {name=l101 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2680 -100 0 0 {name=l102 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 2720 -130 0 1 {name=l103 sig_type=std_logic lab=yi1}
C {lab_pin.sym} 2720 -100 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {12 fins: freeze edge, the timed one} 2770 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2700 0 0 0 {name=Pi3 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2720 30 0 1 {name=l105 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2680 0 0 0 {name=l106 sig_type=std_logic lab=frzb}
C {lab_pin.sym} 2720 -30 0 1 {name=l107 sig_type=std_logic lab=yi1}
C {lab_pin.sym} 2720 0 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {4 fins: holds the freeze} 2770 -10 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2700 100 0 0 {name=Pi4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2720 130 0 1 {name=l109 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2680 100 0 0 {name=l110 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2720 70 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 100 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {2 fins: static reset} 2770 90 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2700 200 0 0 {name=Ni1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2720 170 0 1 {name=l113 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2680 200 0 0 {name=l114 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 2720 230 0 1 {name=l115 sig_type=std_logic lab=yi2}
C {lab_pin.sym} 2720 200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {4 fins: live state} 2770 190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2700 300 0 0 {name=Ni2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2720 270 0 1 {name=l117 sig_type=std_logic lab=yi2}
C {lab_pin.sym} 2680 300 0 0 {name=l118 sig_type=std_logic lab=frzb}
C {lab_pin.sym} 2720 330 0 1 {name=l119 sig_type=std_logic lab=yi3}
C {lab_pin.sym} 2720 300 0 1 {name=l120 sig_type=std_logic lab=vss}
T {4 fins: live state} 2770 290 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2700 400 0 0 {name=Ni3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2720 370 0 1 {name=l121 sig_type=std_logic lab=sel}
C {lab_pin.sym} 2680 400 0 0 {name=l122 sig_type=std_logic lab=rel}
C {lab_pin.sym} 2720 430 0 1 {name=l123 sig_type=std_logic lab=yi3}
C {lab_pin.sym} 2720 400 0 1 {name=l124 sig_type=std_logic lab=vss}
T {8 fins: release edge} 2770 390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2700 500 0 0 {name=Ni4 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2720 470 0 1 {name=l125 sig_type=std_logic lab=yi3}
C {lab_pin.sym} 2680 500 0 0 {name=l126 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2720 530 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 500 0 1 {name=l128 sig_type=std_logic lab=vss}
T {8 fins: in series with the release edge} 2770 490 0 0 0.2 0.2 {}
