v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
des_delay.sch    Release delay, held until STOP falls
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vrefp}
C {opin.sym} -400 120 0 0 {name=p4 lab=rel}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {ipin.sym} -400 240 0 0 {name=p7 lab=stop}
T {starved fall on vrefn} 0 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 0 -200 0 0 {name=P1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 fins: unstarved reset at release} 70 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -100 0 0 {name=NR1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 fins: switch} 70 -110 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 0 0 0 {name=NS1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 fins: starving, first half of the release delay} 70 -10 0 0 0.2 0.2 {}
T {starved rise on vrefp} 900 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 900 -200 0 0 {name=PS2 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 920 -170 0 1 {name=l13 sig_type=std_logic lab=tp}
C {lab_pin.sym} 880 -200 0 0 {name=l14 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 920 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {3 fins: starving, second half of the release delay} 970 -210 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 900 -100 0 0 {name=PR2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 -70 0 1 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 -100 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 -130 0 1 {name=l19 sig_type=std_logic lab=tp}
C {lab_pin.sym} 920 -100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 fins: switch} 970 -110 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 900 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 1 {name=l21 sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2 fins: unstarved reset at release} 970 -10 0 0 0.2 0.2 {}
T {restore, held while stop is high} 1800 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1800 -200 0 0 {name=P3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 -170 0 1 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1780 -200 0 0 {name=l26 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 -230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1 fin: light load on the starved node} 1870 -210 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 -100 0 0 {name=N3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 -130 0 1 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 1780 -100 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 -70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {1 fin: as the pmos} 1870 -110 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1800 0 0 0 {name=P4 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1820 30 0 1 {name=l33 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1780 0 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 1820 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {4 fins: drives the select gates and latch} 1870 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1800 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 70 0 1 {name=l37 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1780 100 0 0 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 1820 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 fins: as the pmos} 1870 90 0 0 0.2 0.2 {}
T {hold: rel stays high until stop has fallen} 2700 -260 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 2700 -200 0 0 {name=P5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 -170 0 1 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 2680 -200 0 0 {name=l42 sig_type=std_logic lab=rel}
C {lab_pin.sym} 2720 -230 0 1 {name=l43 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2720 -200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1 fin: as P3} 2770 -210 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2700 -100 0 0 {name=P6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 -70 0 1 {name=l45 sig_type=std_logic lab=x}
C {lab_pin.sym} 2680 -100 0 0 {name=l46 sig_type=std_logic lab=stop}
C {lab_pin.sym} 2720 -130 0 1 {name=l47 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2720 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: as P3} 2770 -110 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2700 0 0 0 {name=N5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 -30 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 2680 0 0 0 {name=l50 sig_type=std_logic lab=rel}
C {lab_pin.sym} 2720 30 0 1 {name=l51 sig_type=std_logic lab=xh}
C {lab_pin.sym} 2720 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: holding only, not timed} 2770 -10 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2700 100 0 0 {name=N6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2720 70 0 1 {name=l53 sig_type=std_logic lab=xh}
C {lab_pin.sym} 2680 100 0 0 {name=l54 sig_type=std_logic lab=stop}
C {lab_pin.sym} 2720 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1 fin: as N5} 2770 90 0 0 0.2 0.2 {}
