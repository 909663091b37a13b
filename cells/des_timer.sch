v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
des_timer.sch    Capture clock, clear and boost drivers
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=stopb}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sel}
C {opin.sym} -400 80 0 0 {name=p3 lab=cap}
C {opin.sym} -400 120 0 0 {name=p4 lab=clr}
C {opin.sym} -400 160 0 0 {name=p5 lab=clrb}
C {opin.sym} -400 200 0 0 {name=p6 lab=boost}
C {opin.sym} -400 240 0 0 {name=p7 lab=boostb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {capture clock} 0 -260 0 0 0.25 0.25 {}
T {One inversion from stopb: two plain stages fewer after the starved STOP stage keep capture at the window centre at ss.} 0 -230 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 0 0 0 {name=Pk2 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=cap}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {8 fins: eight flops and the strobe} 70 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 100 0 0 {name=Nk2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=cap}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4 fins: falling edge is not timed} 70 90 0 0 0.2 0.2 {}
T {clear} 900 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 900 -200 0 0 {name=Pg model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 -170 0 1 {name=l17 sig_type=std_logic lab=gob}
C {lab_pin.sym} 880 -200 0 0 {name=l18 sig_type=std_logic lab=sel}
C {lab_pin.sym} 920 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {4 fins: taps the select line lightly} 970 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 -100 0 0 {name=Ng model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 -130 0 1 {name=l21 sig_type=std_logic lab=gob}
C {lab_pin.sym} 880 -100 0 0 {name=l22 sig_type=std_logic lab=sel}
C {lab_pin.sym} 920 -70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: as the pmos} 970 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 0 0 0 {name=Pe1 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=clr}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=gob}
C {lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {8 fins: four hold gates and the clrb buffer} 970 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 100 0 0 {name=Ne1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 70 0 1 {name=l29 sig_type=std_logic lab=clr}
C {lab_pin.sym} 880 100 0 0 {name=l30 sig_type=std_logic lab=gob}
C {lab_pin.sym} 920 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {4 fins: release edge is not timed} 970 90 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 200 0 0 {name=Pe2 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=clr}
C {lab_pin.sym} 920 170 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {6 fins: four hold gates} 970 190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 300 0 0 {name=Ne2 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 920 270 0 1 {name=l37 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=clr}
C {lab_pin.sym} 920 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {6 fins: the clear edge} 970 290 0 0 0.2 0.2 {}
T {boost} 1800 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1800 -200 0 0 {name=Ph1 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1820 -170 0 1 {name=l41 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1780 -200 0 0 {name=l42 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1820 -230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {8 fins: drives the boost buffer} 1870 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 -100 0 0 {name=Nh1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 -130 0 1 {name=l45 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1780 -100 0 0 {name=l46 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1820 -70 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {4 fins: as the pmos} 1870 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 0 0 0 {name=Pbo model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 1820 30 0 1 {name=l49 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1780 0 0 0 {name=l50 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1820 -30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {24 fins: 216 boost gate fins on the chain} 1870 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 100 0 0 {name=Nbo model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1820 70 0 1 {name=l53 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1780 100 0 0 {name=l54 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1820 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {12 fins: off edge at release, not timed} 1870 90 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 200 0 0 {name=Ph2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 230 0 1 {name=l57 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1780 200 0 0 {name=l58 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1820 170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {4 fins: second branch for boostb} 1870 190 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 300 0 0 {name=Nh2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 270 0 1 {name=l61 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1780 300 0 0 {name=l62 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1820 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {2 fins: as the pmos} 1870 290 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 400 0 0 {name=Pbb model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 1820 430 0 1 {name=l65 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 1780 400 0 0 {name=l66 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1820 370 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {24 fins: 216 boost gate fins, off edge at release} 1870 390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 500 0 0 {name=Nbb model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1820 470 0 1 {name=l69 sig_type=std_logic lab=boostb}
C {lab_pin.sym} 1780 500 0 0 {name=l70 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1820 530 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {12 fins: on edge of the pmos boost} 1870 490 0 0 0.2 0.2 {}
