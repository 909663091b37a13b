v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
bias_core.sch    Threshold-referenced current with supply steering
================================================================} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=iref}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {threshold reference} 0 -690 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 0 -600 0 0 {name=MN1 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=gate_loop}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=vth}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {32 fins rvt: same flavour as the starving devices, so I1 = VGS/R1 tracks them; low VGS leaves MN2 110 mV of VDS at ss 0 C and 0.632 V} 70 -610 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 0 -490 0 0 {name=MN2 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 -520 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 -490 0 0 {name=l6 sig_type=std_logic lab=gate_loop}
C {lab_pin.sym} 20 -460 0 1 {name=l7 sig_type=std_logic lab=vth}
C {lab_pin.sym} 20 -490 0 1 {name=l8 sig_type=std_logic lab=vss}
T {32 fins slvt: follower at low VGS, so MP2 keeps its headroom at 0.665 V} 70 -500 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -380 0 0 {name=MP1A model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 20 -350 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 -380 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -410 0 1 {name=l11 sig_type=std_logic lab=mp1_mid}
C {lab_pin.sym} 20 -380 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {stacked 96 fins slvt: mirror diode; wide and slvt for headroom over MN2, stack against DIBL} 70 -390 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -270 0 0 {name=MP1B model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 20 -240 0 1 {name=l13 sig_type=std_logic lab=mp1_mid}
C {lab_pin.sym} -20 -270 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lower half of the stack} 70 -280 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -160 0 0 {name=MP2 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 20 -130 0 1 {name=l17 sig_type=std_logic lab=gate_loop}
C {lab_pin.sym} -20 -160 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -190 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {48 fins single: loads MN1; inside the loop, so no stack and more headroom} 70 -170 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 -50 0 0 {name=MP3A model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 20 -20 0 1 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -50 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -80 0 1 {name=l23 sig_type=std_logic lab=mp3_mid}
C {lab_pin.sym} 20 -50 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {stacked 96 fins slvt: output copy of I1 into the DAC input} 70 -60 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 0 60 0 0 {name=MP3B model=pmos_slvt l=20n nfin=96}
C {lab_pin.sym} 20 90 0 1 {name=l25 sig_type=std_logic lab=mp3_mid}
C {lab_pin.sym} -20 60 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {lower half of the stack} 70 50 0 0 0.2 0.2 {}
T {supply steering} 1100 -690 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 1100 -600 0 0 {name=MP6 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1120 -570 0 1 {name=l29 sig_type=std_logic lab=supply_top}
C {lab_pin.sym} 1080 -600 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 -630 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {8 fins: cuts the divider current when disabled, which removes the steered share and sends more current into the DAC} 1170 -610 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1100 -490 0 0 {name=MP7A model=pmos_slvt l=20n nfin=61}
C {lab_pin.sym} 1120 -520 0 1 {name=l201 sig_type=std_logic lab=mp7_mid}
C {lab_pin.sym} 1080 -490 0 0 {name=l202 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1120 -460 0 1 {name=l203 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 1120 -490 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {stacked 61 fins slvt: tail copy of I1, 0.64 of it, sized from the sweep} 1170 -500 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 1100 -380 0 0 {name=MP7B model=pmos_slvt l=20n nfin=61}
C {lab_pin.sym} 1120 -410 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -380 0 0 {name=l206 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1120 -350 0 1 {name=l207 sig_type=std_logic lab=mp7_mid}
C {lab_pin.sym} 1120 -380 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {lower half of the stack} 1170 -390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1100 -270 0 0 {name=MN10A model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1120 -300 0 1 {name=l209 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 1080 -270 0 0 {name=l210 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 1120 -240 0 1 {name=l211 sig_type=std_logic lab=mn10_mid}
C {lab_pin.sym} 1120 -270 0 1 {name=l212 sig_type=std_logic lab=vss}
T {stacked 8 fins: tail diode} 1170 -280 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1100 -160 0 0 {name=MN10B model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1120 -190 0 1 {name=l213 sig_type=std_logic lab=mn10_mid}
C {lab_pin.sym} 1080 -160 0 0 {name=l214 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 1120 -130 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -160 0 1 {name=l216 sig_type=std_logic lab=vss}
T {lower half of the stack} 1170 -170 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1100 -50 0 0 {name=MN11A model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1120 -80 0 1 {name=l217 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1080 -50 0 0 {name=l218 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 1120 -20 0 1 {name=l219 sig_type=std_logic lab=mn11_mid}
C {lab_pin.sym} 1120 -50 0 1 {name=l220 sig_type=std_logic lab=vss}
T {stacked 8 fins: tail of the pair, 1:1 with the diode} 1170 -60 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1100 60 0 0 {name=MN11B model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1120 30 0 1 {name=l221 sig_type=std_logic lab=mn11_mid}
C {lab_pin.sym} 1080 60 0 0 {name=l222 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 1120 90 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 60 0 1 {name=l224 sig_type=std_logic lab=vss}
T {lower half of the stack} 1170 50 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1100 170 0 0 {name=MN12 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1120 140 0 1 {name=l225 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1080 170 0 0 {name=l226 sig_type=std_logic lab=supply_tap}
C {lab_pin.sym} 1120 200 0 1 {name=l227 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1120 170 0 1 {name=l228 sig_type=std_logic lab=vss}
T {16 fins slvt: takes its share of the tail from the DAC input; slvt keeps the tail above 0.1 V} 1170 160 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 1100 280 0 0 {name=MN13 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1120 250 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 280 0 0 {name=l230 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1120 310 0 1 {name=l231 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1120 280 0 1 {name=l232 sig_type=std_logic lab=vss}
T {64 fins slvt: four times MN12, which puts the balance about 45 mV above VGS(MN1) and cuts its drift with temperature} 1170 270 0 0 0.2 0.2 {}
C {res.sym} 3600 -100 0 0 {name=Rtop value="\{86k*res_tx\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 3600 -130 0 0 {name=l233 sig_type=std_logic lab=supply_top}
C {lab_pin.sym} 3600 -70 0 0 {name=l234 sig_type=std_logic lab=supply_tap}
T {divider: supply_tap is 0.57 of VDD} 3640 -110 0 0 0.2 0.2 {}
C {res.sym} 3600 100 0 0 {name=Rbot value="\{114k*res_tx\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 3600 70 0 0 {name=l235 sig_type=std_logic lab=supply_tap}
C {lab_pin.sym} 3600 130 0 0 {name=l236 sig_type=std_logic lab=vss}
T {lower leg of the divider} 3640 90 0 0 0.2 0.2 {}
T {start-up and enable} 2200 -690 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 2200 -600 0 0 {name=MP4A model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2220 -570 0 1 {name=l37 sig_type=std_logic lab=detect}
C {lab_pin.sym} 2180 -600 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2220 -630 0 1 {name=l39 sig_type=std_logic lab=mp4_mid}
C {lab_pin.sym} 2220 -600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {stacked 48 fins slvt: copy of the reference current into Rdetect} 2270 -610 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2200 -490 0 0 {name=MP4B model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2220 -460 0 1 {name=l41 sig_type=std_logic lab=mp4_mid}
C {lab_pin.sym} 2180 -490 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2220 -520 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -490 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {lower half of the stack} 2270 -500 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2200 -380 0 0 {name=MI1P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 -350 0 1 {name=l45 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2180 -380 0 0 {name=l46 sig_type=std_logic lab=detect}
C {lab_pin.sym} 2220 -410 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -380 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 fin: logic inverter} 2270 -390 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 -270 0 0 {name=MI1N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 -300 0 1 {name=l49 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2180 -270 0 0 {name=l50 sig_type=std_logic lab=detect}
C {lab_pin.sym} 2220 -240 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -270 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1 fin: logic inverter} 2270 -280 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2200 -160 0 0 {name=MI2P model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 -130 0 1 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2180 -160 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -190 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -160 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1 fin: logic inverter} 2270 -170 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 -50 0 0 {name=MI2N model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 -80 0 1 {name=l57 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2180 -50 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 -20 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -50 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 fin: logic inverter} 2270 -60 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 60 0 0 {name=MN5 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 30 0 1 {name=l61 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2180 60 0 0 {name=l62 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2220 90 0 1 {name=l63 sig_type=std_logic lab=startup}
C {lab_pin.sym} 2220 60 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1 fin: pulls pbias down while no current flows} 2270 50 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 170 0 0 {name=MN6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 140 0 1 {name=l65 sig_type=std_logic lab=startup}
C {lab_pin.sym} 2180 170 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 200 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 170 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1 fin: start-up only while enabled} 2270 160 0 0 0.2 0.2 {}
C {asap7_pfet.sym} 2200 280 0 0 {name=MP5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 310 0 1 {name=l69 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2180 280 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 2220 250 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 280 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {1 fin: pulls pbias up when disabled, too weak against the core loop to hold the mirror off} 2270 270 0 0 0.2 0.2 {}
C {asap7_nfet.sym} 2200 390 0 0 {name=MN7 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2220 360 0 1 {name=l73 sig_type=std_logic lab=vth}
C {lab_pin.sym} 2180 390 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2220 420 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 390 0 1 {name=l76 sig_type=std_logic lab=vss}
T {1 fin: pulls vth down when disabled, too weak against the core loop to stop I1} 2270 380 0 0 0.2 0.2 {}
C {res.sym} 3600 -500 0 0 {name=R1 value="\{14k*res_tx\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 3600 -530 0 0 {name=l77 sig_type=std_logic lab=vth}
C {lab_pin.sym} 3600 -470 0 0 {name=l78 sig_type=std_logic lab=vss}
T {sets I1 = VGS(MN1)/R1, centred so that code 63 reaches 112 ps at ss 105 C with resistors at 1.2} 3640 -510 0 0 0.2 0.2 {}
C {res.sym} 3600 -300 0 0 {name=Rdetect value="\{200k*res_tx\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 3600 -330 0 0 {name=l79 sig_type=std_logic lab=detect}
C {lab_pin.sym} 3600 -270 0 0 {name=l80 sig_type=std_logic lab=vss}
T {start-up detector load} 3640 -310 0 0 0.2 0.2 {}
T {The DAC input current is I1 less the share of the tail (0.64 I1) that MN12 steers away.
MN12 compares 0.57 VDD with VGS(MN1), so its share rises with the supply and the input falls by
about 2 % for each 1 % of supply, in proportion to I1 at every corner. A subtraction through a
resistor set that slope by the resistor alone, and the supply step reached 11 % at ff 0 C with
resistors at 1.2.} 0 900 0 0 0.25 0.25 {}
