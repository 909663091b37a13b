v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
ser_en_gate.sch    Load window gates of the EN pulse
================================================================} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=wclk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=tap}
C {opin.sym} -400 80 0 0 {name=p3 lab=clock}
C {opin.sym} -400 120 0 0 {name=p4 lab=en_select}
C {opin.sym} -400 160 0 0 {name=p5 lab=en_boost}
C {ipin.sym} -400 200 0 0 {name=p6 lab=tap_out}
C {opin.sym} -400 240 0 0 {name=p7 lab=en_keep}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {word clock buffer} 0 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -260 0 0 {name=MP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} -20 -260 0 0 {name=l2 sig_type=std_logic lab=wclk}
C {lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -260 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: light load on the word clock} 70 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -160 0 0 {name=MN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=wclk}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: light load on the word clock} 70 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -60 0 0 {name=MP2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=clock}
C {lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {4 fins: drives the delay element and both gates} 70 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 40 0 0 {name=MN2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 10 0 1 {name=l13 sig_type=std_logic lab=clock}
C {lab_pin.sym} -20 40 0 0 {name=l14 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 20 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4 fins: drives the delay element and both gates} 70 30 0 0 0.2 0.2 {}
T {ends of the windows} 1000 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1000 -260 0 0 {name=MP3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 -230 0 1 {name=l17 sig_type=std_logic lab=boost_end}
C {lab_pin.sym} 980 -260 0 0 {name=l18 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1020 -290 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -260 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 fins: light load on the delay element} 1070 -270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 -160 0 0 {name=MN3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 -190 0 1 {name=l21 sig_type=std_logic lab=boost_end}
C {lab_pin.sym} 980 -160 0 0 {name=l22 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1020 -130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: light load on the delay element} 1070 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 -60 0 0 {name=MP4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 sig_type=std_logic lab=select_delay}
C {lab_pin.sym} 980 -60 0 0 {name=l26 sig_type=std_logic lab=boost_end}
C {lab_pin.sym} 1020 -90 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {2 fins: holds the select window past the boost} 1070 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 40 0 0 {name=MN4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 10 0 1 {name=l29 sig_type=std_logic lab=select_delay}
C {lab_pin.sym} 980 40 0 0 {name=l30 sig_type=std_logic lab=boost_end}
C {lab_pin.sym} 1020 70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {2 fins: holds the select window past the boost} 1070 30 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 140 0 0 {name=MP5 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 1 {name=l33 sig_type=std_logic lab=select_end}
C {lab_pin.sym} 980 140 0 0 {name=l34 sig_type=std_logic lab=select_delay}
C {lab_pin.sym} 1020 110 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 140 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2 fins: holds the select window past the boost} 1070 130 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 240 0 0 {name=MN5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 210 0 1 {name=l37 sig_type=std_logic lab=select_end}
C {lab_pin.sym} 980 240 0 0 {name=l38 sig_type=std_logic lab=select_delay}
C {lab_pin.sym} 1020 270 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 fins: holds the select window past the boost} 1070 230 0 0 0.2 0.2 {}
T {select window} 2000 -320 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 2000 -260 0 0 {name=MP6A model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 -230 0 1 {name=l41 sig_type=std_logic lab=en_select}
C {lab_pin.sym} 1980 -260 0 0 {name=l42 sig_type=std_logic lab=clock}
C {lab_pin.sym} 2020 -290 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -260 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {4 fins: fan-out 2 into the select driver} 2070 -270 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2000 -160 0 0 {name=MP6B model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 -130 0 1 {name=l45 sig_type=std_logic lab=en_select}
C {lab_pin.sym} 1980 -160 0 0 {name=l46 sig_type=std_logic lab=select_end}
C {lab_pin.sym} 2020 -190 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -160 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {4 fins: fan-out 2 into the select driver} 2070 -170 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 -60 0 0 {name=MN6A model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 -90 0 1 {name=l49 sig_type=std_logic lab=en_select}
C {lab_pin.sym} 1980 -60 0 0 {name=l50 sig_type=std_logic lab=clock}
C {lab_pin.sym} 2020 -30 0 1 {name=l51 sig_type=std_logic lab=select_stack}
C {lab_pin.sym} 2020 -60 0 1 {name=l52 sig_type=std_logic lab=vss}
T {4 fins: fan-out 2 into the select driver} 2070 -70 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 40 0 0 {name=MN6B model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 10 0 1 {name=l53 sig_type=std_logic lab=select_stack}
C {lab_pin.sym} 1980 40 0 0 {name=l54 sig_type=std_logic lab=select_end}
C {lab_pin.sym} 2020 70 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 40 0 1 {name=l56 sig_type=std_logic lab=vss}
T {4 fins: fan-out 2 into the select driver} 2070 30 0 0 0.2 0.2 {}
T {boost window} 0 780 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 840 0 0 {name=MP7A model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 870 0 1 {name=l57 sig_type=std_logic lab=en_boost}
C {lab_pin.sym} -20 840 0 0 {name=l58 sig_type=std_logic lab=clock}
C {lab_pin.sym} 20 810 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {8 fins: fan-out 2 into the boost driver} 70 830 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 940 0 0 {name=MP7B model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=en_boost}
C {lab_pin.sym} -20 940 0 0 {name=l62 sig_type=std_logic lab=boost_end}
C {lab_pin.sym} 20 910 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 940 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {8 fins: fan-out 2 into the boost driver} 70 930 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1040 0 0 {name=MN7A model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 1010 0 1 {name=l65 sig_type=std_logic lab=en_boost}
C {lab_pin.sym} -20 1040 0 0 {name=l66 sig_type=std_logic lab=clock}
C {lab_pin.sym} 20 1070 0 1 {name=l67 sig_type=std_logic lab=boost_stack}
C {lab_pin.sym} 20 1040 0 1 {name=l68 sig_type=std_logic lab=vss}
T {8 fins: fan-out 2 into the boost driver} 70 1030 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 1140 0 0 {name=MN7B model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 1110 0 1 {name=l69 sig_type=std_logic lab=boost_stack}
C {lab_pin.sym} -20 1140 0 0 {name=l70 sig_type=std_logic lab=boost_end}
C {lab_pin.sym} 20 1170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1140 0 1 {name=l72 sig_type=std_logic lab=vss}
T {8 fins: fan-out 2 into the boost driver} 70 1130 0 0 0.2 0.2 {}
T {end of the keep window} 1000 780 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1000 840 0 0 {name=MP8 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 870 0 1 {name=l73 sig_type=std_logic lab=keep_delay}
C {lab_pin.sym} 980 840 0 0 {name=l74 sig_type=std_logic lab=tap_out}
C {lab_pin.sym} 1020 810 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 840 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2 fins: light load on the delay element} 1070 830 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 940 0 0 {name=MN8 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 910 0 1 {name=l77 sig_type=std_logic lab=keep_delay}
C {lab_pin.sym} 980 940 0 0 {name=l78 sig_type=std_logic lab=tap_out}
C {lab_pin.sym} 1020 970 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 940 0 1 {name=l80 sig_type=std_logic lab=vss}
T {2 fins: light load on the delay element} 1070 930 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 1040 0 0 {name=MP9 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1070 0 1 {name=l81 sig_type=std_logic lab=keep_end}
C {lab_pin.sym} 980 1040 0 0 {name=l82 sig_type=std_logic lab=keep_delay}
C {lab_pin.sym} 1020 1010 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1040 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {2 fins: restores the polarity of the window end} 1070 1030 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 1140 0 0 {name=MN9 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1110 0 1 {name=l85 sig_type=std_logic lab=keep_end}
C {lab_pin.sym} 980 1140 0 0 {name=l86 sig_type=std_logic lab=keep_delay}
C {lab_pin.sym} 1020 1170 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1140 0 1 {name=l88 sig_type=std_logic lab=vss}
T {2 fins: restores the polarity of the window end} 1070 1130 0 0 0.2 0.2 {}
T {keep window} 2000 780 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 2000 840 0 0 {name=MP10A model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 870 0 1 {name=l89 sig_type=std_logic lab=en_keep}
C {lab_pin.sym} 1980 840 0 0 {name=l90 sig_type=std_logic lab=clock}
C {lab_pin.sym} 2020 810 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 840 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1 fin: light load on clock, whose edge times the release through the delay element} 2070 830 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2000 940 0 0 {name=MP10B model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 970 0 1 {name=l93 sig_type=std_logic lab=en_keep}
C {lab_pin.sym} 1980 940 0 0 {name=l94 sig_type=std_logic lab=keep_end}
C {lab_pin.sym} 2020 910 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 940 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {4 fins: fan-out 2 into the keep driver} 2070 930 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 1040 0 0 {name=MN10A model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2020 1010 0 1 {name=l97 sig_type=std_logic lab=en_keep}
C {lab_pin.sym} 1980 1040 0 0 {name=l98 sig_type=std_logic lab=clock}
C {lab_pin.sym} 2020 1070 0 1 {name=l99 sig_type=std_logic lab=keep_stack}
C {lab_pin.sym} 2020 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {1 fin: light load on clock, whose edge times the release through the delay element} 2070 1030 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2000 1140 0 0 {name=MN10B model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 1110 0 1 {name=l101 sig_type=std_logic lab=keep_stack}
C {lab_pin.sym} 1980 1140 0 0 {name=l102 sig_type=std_logic lab=keep_end}
C {lab_pin.sym} 2020 1170 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1140 0 1 {name=l104 sig_type=std_logic lab=vss}
T {4 fins: fan-out 2 into the keep driver} 2070 1130 0 0 0.2 0.2 {}
