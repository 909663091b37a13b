v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
waft_de.sch    Delay element, three current-starved inversions
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {opin.sym} -400 80 0 0 {name=p3 lab=fb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vrefp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=boost}
C {ipin.sym} -400 240 0 0 {name=p7 lab=boostb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=keep}
C {ipin.sym} -400 320 0 0 {name=p9 lab=keepb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {inversion 1} 0 -560 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -480 0 0 {name=MPR1 model=pmos_sram l=20n nfin=8}
C {lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=tail_p1}
C {lab_pin.sym} -20 -480 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -510 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -480 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {8 fins for matching; sram flavour switches late, more delay for a given ramp} 70 -490 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -380 0 0 {name=MPL1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -350 0 1 {name=l5 sig_type=std_logic lab=tail_p1}
C {lab_pin.sym} -20 -380 0 0 {name=l6 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 -410 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -380 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1 fin: bleeder, holds the tail node between edges} 70 -390 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -280 0 0 {name=MPS1 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 20 -250 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -280 0 0 {name=l10 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 -310 0 1 {name=l11 sig_type=std_logic lab=tail_p1}
C {lab_pin.sym} 20 -280 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {32 fins: starving, sets the delay; fin count for matching} 70 -290 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -180 0 0 {name=MPB1 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 -150 0 1 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -180 0 0 {name=l14 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 20 -210 0 1 {name=l15 sig_type=std_logic lab=tail_p1}
C {lab_pin.sym} 20 -180 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {8 fins: boost, settles the node in one gate delay} 70 -190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -60 0 0 {name=MNB1 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 -90 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -60 0 0 {name=l18 sig_type=std_logic lab=boost}
C {lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=tail_n1}
C {lab_pin.sym} 20 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {8 fins: boost, settles the node in one gate delay} 70 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 40 0 0 {name=MNS1 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 20 10 0 1 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 40 0 0 {name=l22 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 70 0 1 {name=l23 sig_type=std_logic lab=tail_n1}
C {lab_pin.sym} 20 40 0 1 {name=l24 sig_type=std_logic lab=vss}
T {32 fins: starving, sets the delay; fin count for matching} 70 30 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 140 0 0 {name=MNL1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 110 0 1 {name=l25 sig_type=std_logic lab=tail_n1}
C {lab_pin.sym} -20 140 0 0 {name=l26 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1 fin: bleeder, holds the tail node between edges} 70 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 240 0 0 {name=MNR1 model=nmos_sram l=20n nfin=8}
C {lab_pin.sym} 20 210 0 1 {name=l29 sig_type=std_logic lab=tail_n1}
C {lab_pin.sym} -20 240 0 0 {name=l30 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l32 sig_type=std_logic lab=vss}
T {8 fins for matching; sram flavour switches late, more delay for a given ramp} 70 230 0 0 0.2 0.2 {}
T {inversion 2} 900 -560 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 900 -480 0 0 {name=MPR2 model=pmos_sram l=20n nfin=8}
C {lab_pin.sym} 920 -450 0 1 {name=l33 sig_type=std_logic lab=tail_p2}
C {lab_pin.sym} 880 -480 0 0 {name=l34 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 -510 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {8 fins for matching; sram flavour switches late, more delay for a given ramp} 970 -490 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 -380 0 0 {name=MPL2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 -350 0 1 {name=l37 sig_type=std_logic lab=tail_p2}
C {lab_pin.sym} 880 -380 0 0 {name=l38 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 920 -410 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -380 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1 fin: bleeder, holds the tail node between edges} 970 -390 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 -280 0 0 {name=MPS2 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 920 -250 0 1 {name=l41 sig_type=std_logic lab=fb}
C {lab_pin.sym} 880 -280 0 0 {name=l42 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 920 -310 0 1 {name=l43 sig_type=std_logic lab=tail_p2}
C {lab_pin.sym} 920 -280 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {32 fins: starving, sets the delay; fin count for matching} 970 -290 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 -180 0 0 {name=MPB2 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 920 -150 0 1 {name=l45 sig_type=std_logic lab=fb}
C {lab_pin.sym} 880 -180 0 0 {name=l46 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 920 -210 0 1 {name=l47 sig_type=std_logic lab=tail_p2}
C {lab_pin.sym} 920 -180 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {8 fins: boost, settles the node in one gate delay} 970 -190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 -60 0 0 {name=MNB2 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 920 -90 0 1 {name=l49 sig_type=std_logic lab=fb}
C {lab_pin.sym} 880 -60 0 0 {name=l50 sig_type=std_logic lab=boost}
C {lab_pin.sym} 920 -30 0 1 {name=l51 sig_type=std_logic lab=tail_n2}
C {lab_pin.sym} 920 -60 0 1 {name=l52 sig_type=std_logic lab=vss}
T {8 fins: boost, settles the node in one gate delay} 970 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 40 0 0 {name=MNS2 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 920 10 0 1 {name=l53 sig_type=std_logic lab=fb}
C {lab_pin.sym} 880 40 0 0 {name=l54 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 920 70 0 1 {name=l55 sig_type=std_logic lab=tail_n2}
C {lab_pin.sym} 920 40 0 1 {name=l56 sig_type=std_logic lab=vss}
T {32 fins: starving, sets the delay; fin count for matching} 970 30 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 140 0 0 {name=MNL2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 110 0 1 {name=l57 sig_type=std_logic lab=tail_n2}
C {lab_pin.sym} 880 140 0 0 {name=l58 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 920 170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 140 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: bleeder, holds the tail node between edges} 970 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 240 0 0 {name=MNR2 model=nmos_sram l=20n nfin=8}
C {lab_pin.sym} 920 210 0 1 {name=l61 sig_type=std_logic lab=tail_n2}
C {lab_pin.sym} 880 240 0 0 {name=l62 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 270 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 240 0 1 {name=l64 sig_type=std_logic lab=vss}
T {8 fins for matching; sram flavour switches late, more delay for a given ramp} 970 230 0 0 0.2 0.2 {}
T {inversion 3} 1800 -560 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1800 -480 0 0 {name=MPR3 model=pmos_sram l=20n nfin=8}
C {lab_pin.sym} 1820 -450 0 1 {name=l65 sig_type=std_logic lab=tail_p3}
C {lab_pin.sym} 1780 -480 0 0 {name=l66 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 -510 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -480 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {8 fins for matching; sram flavour switches late, more delay for a given ramp} 1870 -490 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 -380 0 0 {name=MPL3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 -350 0 1 {name=l69 sig_type=std_logic lab=tail_p3}
C {lab_pin.sym} 1780 -380 0 0 {name=l70 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1820 -410 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -380 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: bleeder, holds the tail node between edges} 1870 -390 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 -280 0 0 {name=MPS3 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1820 -250 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 -280 0 0 {name=l74 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1820 -310 0 1 {name=l75 sig_type=std_logic lab=tail_p3}
C {lab_pin.sym} 1820 -280 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {32 fins: starving, sets the delay; fin count for matching} 1870 -290 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 -180 0 0 {name=MPB3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1820 -150 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 -180 0 0 {name=l78 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 1820 -210 0 1 {name=l79 sig_type=std_logic lab=tail_p3}
C {lab_pin.sym} 1820 -180 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {8 fins: boost, settles the node in one gate delay and holds it on keep} 1870 -190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 -60 0 0 {name=MNB3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1820 -90 0 1 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 -60 0 0 {name=l82 sig_type=std_logic lab=keep}
C {lab_pin.sym} 1820 -30 0 1 {name=l83 sig_type=std_logic lab=tail_n3}
C {lab_pin.sym} 1820 -60 0 1 {name=l84 sig_type=std_logic lab=vss}
T {8 fins: boost, settles the node in one gate delay and holds it on keep} 1870 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 40 0 0 {name=MNS3 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1820 10 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 1780 40 0 0 {name=l86 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1820 70 0 1 {name=l87 sig_type=std_logic lab=tail_n3}
C {lab_pin.sym} 1820 40 0 1 {name=l88 sig_type=std_logic lab=vss}
T {32 fins: starving, sets the delay; fin count for matching} 1870 30 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 140 0 0 {name=MNL3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 110 0 1 {name=l89 sig_type=std_logic lab=tail_n3}
C {lab_pin.sym} 1780 140 0 0 {name=l90 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1820 170 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 140 0 1 {name=l92 sig_type=std_logic lab=vss}
T {1 fin: bleeder, holds the tail node between edges} 1870 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 240 0 0 {name=MNR3 model=nmos_sram l=20n nfin=8}
C {lab_pin.sym} 1820 210 0 1 {name=l93 sig_type=std_logic lab=tail_n3}
C {lab_pin.sym} 1780 240 0 0 {name=l94 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1820 270 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 240 0 1 {name=l96 sig_type=std_logic lab=vss}
T {8 fins for matching; sram flavour switches late, more delay for a given ramp} 1870 230 0 0 0.2 0.2 {}
T {Starving sits on the output side, so every ramp is a clean constant-current ramp.
The restoring switches use the high-threshold (sram) flavour, so each inversion starts
late in its input ramp and a unit reaches 125 ps with every ramp under 0.5 UI.
The 1-fin bleeders pin each tail node while its switch is off. Without them the tail
node drifts for nanoseconds and an isolated bit loses about 6 ps a unit.
The output stage's boost has its own enable (keep), so the serialiser can hold its still
nodes while the next muxes reconnect at release. Every other chain ties keep to boost.} 0 360 0 0 0.25 0.25 {}
