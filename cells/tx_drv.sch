v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tx_drv.sch    Tapered line driver, unterminated
============================================================} -100 -400 0 0 0.3 0.3 {}
C {ipin.sym} -100 250 0 0 {name=p1 lab=in}
C {opin.sym} -100 290 0 0 {name=p2 lab=pad}
C {iopin.sym} -100 330 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 370 0 0 {name=p4 lab=vss}
C {asap7_pfet.sym} 0 -100 0 0 {name=M1 model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=a}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {5 fins: light load on sout} -60 -180 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 100 0 0 {name=M2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=a}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=in}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {4 fins: light load on sout, a starved output} -60 150 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 500 -100 0 0 {name=M3 model=pmos_rvt l=20n nfin=20}
C {lab_pin.sym} 520 -70 0 1 {name=l9 lab=b}
C {lab_pin.sym} 520 -130 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l11 lab=a}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=vdd}
T {20 fins: taper 4} 440 -180 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 500 100 0 0 {name=M4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 520 70 0 1 {name=l13 lab=b}
C {lab_pin.sym} 520 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l15 lab=a}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=vss}
T {16 fins: taper 4} 440 150 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1000 -100 0 0 {name=M5 model=pmos_rvt l=20n nfin=92}
C {lab_pin.sym} 1020 -70 0 1 {name=l17 lab=c}
C {lab_pin.sym} 1020 -130 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1020 -100 0 1 {name=l20 lab=vdd}
T {92 fins: speeds the falling pad front, so rise and fall
match at the receive pad at tt and ss} 940 -180 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1000 100 0 0 {name=M6 model=nmos_rvt l=20n nfin=52}
C {lab_pin.sym} 1020 70 0 1 {name=l21 lab=c}
C {lab_pin.sym} 1020 130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1020 100 0 1 {name=l24 lab=vss}
T {52 fins: slows the rising pad front to match} 940 150 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1500 -100 0 0 {name=M7 model=pmos_slvt l=20n nfin=255}
C {lab_pin.sym} 1520 -70 0 1 {name=l25 lab=pad}
C {lab_pin.sym} 1520 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=l27 lab=c}
C {lab_pin.sym} 1520 -100 0 1 {name=l28 lab=vdd}
T {255 fins slvt: 40 ohm at mid-swing (tt). slvt because an rvt pull-up loses
more drive than the pull-down at ss 105 C (63 against 59 ohm)} 1440 -180 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1500 100 0 0 {name=M8 model=nmos_rvt l=20n nfin=273}
C {lab_pin.sym} 1520 70 0 1 {name=l29 lab=pad}
C {lab_pin.sym} 1520 130 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l31 lab=c}
C {lab_pin.sym} 1520 100 0 1 {name=l32 lab=vss}
T {273 fins: 40 ohm at mid-swing (tt), the low end of the range,
for the most drive on a slow die (57 ohm at ss)} 1440 150 0 0 0.2 0.2 {}
