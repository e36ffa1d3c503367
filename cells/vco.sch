v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 120 0 0 {name=p4 lab=nbias}
C {ipin.sym} -200 160 0 0 {name=p5 lab=band0}
C {ipin.sym} -200 200 0 0 {name=p6 lab=band1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=band2}
C {ipin.sym} -200 280 0 0 {name=p8 lab=band3}
C {ipin.sym} -200 320 0 0 {name=p9 lab=band4}
C {ipin.sym} -200 360 0 0 {name=p11 lab=pre0}
C {ipin.sym} -200 400 0 0 {name=p12 lab=pre1}
C {opin.sym} -100 0 0 0 {name=p10 lab=out}
C {sym/nfet.sym} 200 100 0 0 {name=N1 model=nmos_rvt l=40n nfin=52}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=pdiode}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=nfiltered}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {26 units, 130 uA fixed path} 180 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 100 0 0 {name=N2 model=nmos_slvt l=40n nfin=256}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=pdiode}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vsteer}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {wide slvt, linear down to 0.2 V} 440 145 0 0 0.2 0.2 {}
C {sym/res.sym} 720 100 0 0 {name=R1 value="\{5.25k*rscale\}"}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=vsteer}
C {lab_pin.sym} 720 130 0 0 {name=l10 lab=vss}
T {degeneration, sets Kvco} 700 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 100 0 0 {name=N3 model=pmos_lvt l=40n nfin=128}
C {lab_pin.sym} 1000 70 0 0 {name=l11 lab=pdiode}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=pdiode}
C {lab_pin.sym} 1000 130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1000 100 0 0 {name=l14 lab=vdd}
T {about 1 uA a fin for N4 headroom} 960 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1240 100 0 0 {name=N4 model=pmos_lvt l=40n nfin=1024}
C {lab_pin.sym} 1260 70 0 0 {name=l15 lab=vring}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=pdiode}
C {lab_pin.sym} 1260 130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1260 100 0 0 {name=l18 lab=vdd}
T {8x the diode current into the ring} 1220 145 0 0 0.2 0.2 {}
C {sym/cap.sym} 1500 100 0 0 {name=C1 value="\{1.6p*cscale\}"}
C {lab_pin.sym} 1500 70 0 0 {name=l19 lab=vring}
C {lab_pin.sym} 1500 130 0 0 {name=l20 lab=vss}
T {smooths the ring supply} 1480 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1760 100 0 0 {name=N5 model=pmos_slvt l=40n nfin=160}
C {lab_pin.sym} 1780 70 0 0 {name=l21 lab=ring1}
C {lab_pin.sym} 1740 100 0 0 {name=l22 lab=ring3}
C {lab_pin.sym} 1780 130 0 0 {name=l23 lab=vring}
C {lab_pin.sym} 1780 100 0 0 {name=l24 lab=vring}
T {about 7 uA a fin, near zero drift} 1740 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2020 100 0 0 {name=N6 model=nmos_slvt l=40n nfin=160}
C {lab_pin.sym} 2040 70 0 0 {name=l25 lab=ring1}
C {lab_pin.sym} 2000 100 0 0 {name=l26 lab=ring3}
C {lab_pin.sym} 2040 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2040 100 0 0 {name=l28 lab=vss}
T {matches the pmos for a symmetric swing} 2000 145 0 0 0.2 0.2 {}
C {sym/cap.sym} 200 300 0 0 {name=C2 value="\{94f*cscale\}"}
C {lab_pin.sym} 200 270 0 0 {name=l29 lab=ring1}
C {lab_pin.sym} 200 330 0 0 {name=l30 lab=vss}
T {sets the fastest band} 180 345 0 0 0.2 0.2 {}
C {sym/cap.sym} 460 300 0 0 {name=C3 value="\{12.5f*cscale\}"}
C {lab_pin.sym} 460 270 0 0 {name=l31 lab=ring1}
C {lab_pin.sym} 460 330 0 0 {name=l32 lab=bank1_0}
T {bit 0, 1.15 units, raised for its off-switch load} 440 345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 300 0 0 {name=N7 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 740 270 0 0 {name=l33 lab=bank1_0}
C {lab_pin.sym} 700 300 0 0 {name=l34 lab=band0}
C {lab_pin.sym} 740 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l36 lab=vss}
T {16 fins, on-resistance scales with its cap} 700 345 0 0 0.2 0.2 {}
C {sym/cap.sym} 980 300 0 0 {name=C4 value="\{23.9f*cscale\}"}
C {lab_pin.sym} 980 270 0 0 {name=l37 lab=ring1}
C {lab_pin.sym} 980 330 0 0 {name=l38 lab=bank1_1}
T {bit 1, 2.2 units, raised for its off-switch load} 960 345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1240 300 0 0 {name=N8 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1260 270 0 0 {name=l39 lab=bank1_1}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=band1}
C {lab_pin.sym} 1260 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l42 lab=vss}
T {32 fins, on-resistance scales with its cap} 1220 345 0 0 0.2 0.2 {}
C {sym/cap.sym} 1500 300 0 0 {name=C5 value="\{45.6f*cscale\}"}
C {lab_pin.sym} 1500 270 0 0 {name=l43 lab=ring1}
C {lab_pin.sym} 1500 330 0 0 {name=l44 lab=bank1_2}
T {bit 2, 4.2 units, raised for its off-switch load} 1480 345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1760 300 0 0 {name=N9 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1780 270 0 0 {name=l45 lab=bank1_2}
C {lab_pin.sym} 1740 300 0 0 {name=l46 lab=band2}
C {lab_pin.sym} 1780 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l48 lab=vss}
T {64 fins, on-resistance scales with its cap} 1740 345 0 0 0.2 0.2 {}
C {sym/cap.sym} 2020 300 0 0 {name=C6 value="\{89.1f*cscale\}"}
C {lab_pin.sym} 2020 270 0 0 {name=l49 lab=ring1}
C {lab_pin.sym} 2020 330 0 0 {name=l50 lab=bank1_3}
T {bit 3, 8.2 units, raised for its off-switch load} 2000 345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 500 0 0 {name=N10 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 220 470 0 0 {name=l51 lab=bank1_3}
C {lab_pin.sym} 180 500 0 0 {name=l52 lab=band3}
C {lab_pin.sym} 220 530 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l54 lab=vss}
T {128 fins, on-resistance scales with its cap} 180 545 0 0 0.2 0.2 {}
C {sym/cap.sym} 460 500 0 0 {name=C7 value="\{174f*cscale\}"}
C {lab_pin.sym} 460 470 0 0 {name=l55 lab=ring1}
C {lab_pin.sym} 460 530 0 0 {name=l56 lab=bank1_4}
T {bit 4, 16 units of 10.86 fF} 440 545 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 500 0 0 {name=N11 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=bank1_4}
C {lab_pin.sym} 700 500 0 0 {name=l58 lab=band4}
C {lab_pin.sym} 740 530 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 740 500 0 0 {name=l60 lab=vss}
T {256 fins, on-resistance scales with its cap} 700 545 0 0 0.2 0.2 {}
C {sym/cap.sym} 980 500 0 0 {name=C8 value="\{64f*cscale\}"}
C {lab_pin.sym} 980 470 0 0 {name=l61 lab=ring1}
C {lab_pin.sym} 980 530 0 0 {name=l62 lab=couple1}
T {AC coupling to the level restorer} 960 545 0 0 0.2 0.2 {}
C {sym/res.sym} 1240 500 0 0 {name=R2 value="\{6.25k*rscale\}"}
C {lab_pin.sym} 1240 470 0 0 {name=l63 lab=dummy1}
C {lab_pin.sym} 1240 530 0 0 {name=l64 lab=couple1}
T {self-bias of the restorer} 1220 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 500 0 0 {name=N12 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1520 470 0 0 {name=l65 lab=dummy1}
C {lab_pin.sym} 1480 500 0 0 {name=l66 lab=couple1}
C {lab_pin.sym} 1520 530 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1520 500 0 0 {name=l68 lab=vdd}
T {loads every stage alike} 1480 545 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1760 500 0 0 {name=N13 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1780 470 0 0 {name=l69 lab=dummy1}
C {lab_pin.sym} 1740 500 0 0 {name=l70 lab=couple1}
C {lab_pin.sym} 1780 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l72 lab=vss}
T {loads every stage alike} 1740 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2020 500 0 0 {name=N14 model=pmos_slvt l=40n nfin=160}
C {lab_pin.sym} 2040 470 0 0 {name=l73 lab=ring2}
C {lab_pin.sym} 2000 500 0 0 {name=l74 lab=ring1}
C {lab_pin.sym} 2040 530 0 0 {name=l75 lab=vring}
C {lab_pin.sym} 2040 500 0 0 {name=l76 lab=vring}
T {about 7 uA a fin, near zero drift} 2000 545 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 700 0 0 {name=N15 model=nmos_slvt l=40n nfin=160}
C {lab_pin.sym} 220 670 0 0 {name=l77 lab=ring2}
C {lab_pin.sym} 180 700 0 0 {name=l78 lab=ring1}
C {lab_pin.sym} 220 730 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 220 700 0 0 {name=l80 lab=vss}
T {matches the pmos for a symmetric swing} 180 745 0 0 0.2 0.2 {}
C {sym/cap.sym} 460 700 0 0 {name=C9 value="\{94f*cscale\}"}
C {lab_pin.sym} 460 670 0 0 {name=l81 lab=ring2}
C {lab_pin.sym} 460 730 0 0 {name=l82 lab=vss}
T {sets the fastest band} 440 745 0 0 0.2 0.2 {}
C {sym/cap.sym} 720 700 0 0 {name=C10 value="\{12.5f*cscale\}"}
C {lab_pin.sym} 720 670 0 0 {name=l83 lab=ring2}
C {lab_pin.sym} 720 730 0 0 {name=l84 lab=bank2_0}
T {bit 0, 1.15 units, raised for its off-switch load} 700 745 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 700 0 0 {name=N16 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1000 670 0 0 {name=l85 lab=bank2_0}
C {lab_pin.sym} 960 700 0 0 {name=l86 lab=band0}
C {lab_pin.sym} 1000 730 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1000 700 0 0 {name=l88 lab=vss}
T {16 fins, on-resistance scales with its cap} 960 745 0 0 0.2 0.2 {}
C {sym/cap.sym} 1240 700 0 0 {name=C11 value="\{23.9f*cscale\}"}
C {lab_pin.sym} 1240 670 0 0 {name=l89 lab=ring2}
C {lab_pin.sym} 1240 730 0 0 {name=l90 lab=bank2_1}
T {bit 1, 2.2 units, raised for its off-switch load} 1220 745 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 700 0 0 {name=N17 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1520 670 0 0 {name=l91 lab=bank2_1}
C {lab_pin.sym} 1480 700 0 0 {name=l92 lab=band1}
C {lab_pin.sym} 1520 730 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=l94 lab=vss}
T {32 fins, on-resistance scales with its cap} 1480 745 0 0 0.2 0.2 {}
C {sym/cap.sym} 1760 700 0 0 {name=C12 value="\{45.6f*cscale\}"}
C {lab_pin.sym} 1760 670 0 0 {name=l95 lab=ring2}
C {lab_pin.sym} 1760 730 0 0 {name=l96 lab=bank2_2}
T {bit 2, 4.2 units, raised for its off-switch load} 1740 745 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2020 700 0 0 {name=N18 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 2040 670 0 0 {name=l97 lab=bank2_2}
C {lab_pin.sym} 2000 700 0 0 {name=l98 lab=band2}
C {lab_pin.sym} 2040 730 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2040 700 0 0 {name=l100 lab=vss}
T {64 fins, on-resistance scales with its cap} 2000 745 0 0 0.2 0.2 {}
C {sym/cap.sym} 200 900 0 0 {name=C13 value="\{89.1f*cscale\}"}
C {lab_pin.sym} 200 870 0 0 {name=l101 lab=ring2}
C {lab_pin.sym} 200 930 0 0 {name=l102 lab=bank2_3}
T {bit 3, 8.2 units, raised for its off-switch load} 180 945 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 900 0 0 {name=N19 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 480 870 0 0 {name=l103 lab=bank2_3}
C {lab_pin.sym} 440 900 0 0 {name=l104 lab=band3}
C {lab_pin.sym} 480 930 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 480 900 0 0 {name=l106 lab=vss}
T {128 fins, on-resistance scales with its cap} 440 945 0 0 0.2 0.2 {}
C {sym/cap.sym} 720 900 0 0 {name=C14 value="\{174f*cscale\}"}
C {lab_pin.sym} 720 870 0 0 {name=l107 lab=ring2}
C {lab_pin.sym} 720 930 0 0 {name=l108 lab=bank2_4}
T {bit 4, 16 units of 10.86 fF} 700 945 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 900 0 0 {name=N20 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1000 870 0 0 {name=l109 lab=bank2_4}
C {lab_pin.sym} 960 900 0 0 {name=l110 lab=band4}
C {lab_pin.sym} 1000 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1000 900 0 0 {name=l112 lab=vss}
T {256 fins, on-resistance scales with its cap} 960 945 0 0 0.2 0.2 {}
C {sym/cap.sym} 1240 900 0 0 {name=C15 value="\{64f*cscale\}"}
C {lab_pin.sym} 1240 870 0 0 {name=l113 lab=ring2}
C {lab_pin.sym} 1240 930 0 0 {name=l114 lab=couple2}
T {AC coupling to the level restorer} 1220 945 0 0 0.2 0.2 {}
C {sym/res.sym} 1500 900 0 0 {name=R3 value="\{6.25k*rscale\}"}
C {lab_pin.sym} 1500 870 0 0 {name=l115 lab=dummy2}
C {lab_pin.sym} 1500 930 0 0 {name=l116 lab=couple2}
T {self-bias of the restorer} 1480 945 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1760 900 0 0 {name=N21 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1780 870 0 0 {name=l117 lab=dummy2}
C {lab_pin.sym} 1740 900 0 0 {name=l118 lab=couple2}
C {lab_pin.sym} 1780 930 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l120 lab=vdd}
T {loads every stage alike} 1740 945 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2020 900 0 0 {name=N22 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2040 870 0 0 {name=l121 lab=dummy2}
C {lab_pin.sym} 2000 900 0 0 {name=l122 lab=couple2}
C {lab_pin.sym} 2040 930 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2040 900 0 0 {name=l124 lab=vss}
T {loads every stage alike} 2000 945 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1100 0 0 {name=N23 model=pmos_slvt l=40n nfin=160}
C {lab_pin.sym} 220 1070 0 0 {name=l125 lab=ring3}
C {lab_pin.sym} 180 1100 0 0 {name=l126 lab=ring2}
C {lab_pin.sym} 220 1130 0 0 {name=l127 lab=vring}
C {lab_pin.sym} 220 1100 0 0 {name=l128 lab=vring}
T {about 7 uA a fin, near zero drift} 180 1145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 1100 0 0 {name=N24 model=nmos_slvt l=40n nfin=160}
C {lab_pin.sym} 480 1070 0 0 {name=l129 lab=ring3}
C {lab_pin.sym} 440 1100 0 0 {name=l130 lab=ring2}
C {lab_pin.sym} 480 1130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 480 1100 0 0 {name=l132 lab=vss}
T {matches the pmos for a symmetric swing} 440 1145 0 0 0.2 0.2 {}
C {sym/cap.sym} 720 1100 0 0 {name=C16 value="\{94f*cscale\}"}
C {lab_pin.sym} 720 1070 0 0 {name=l133 lab=ring3}
C {lab_pin.sym} 720 1130 0 0 {name=l134 lab=vss}
T {sets the fastest band} 700 1145 0 0 0.2 0.2 {}
C {sym/cap.sym} 980 1100 0 0 {name=C17 value="\{12.5f*cscale\}"}
C {lab_pin.sym} 980 1070 0 0 {name=l135 lab=ring3}
C {lab_pin.sym} 980 1130 0 0 {name=l136 lab=bank3_0}
T {bit 0, 1.15 units, raised for its off-switch load} 960 1145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1240 1100 0 0 {name=N25 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1260 1070 0 0 {name=l137 lab=bank3_0}
C {lab_pin.sym} 1220 1100 0 0 {name=l138 lab=band0}
C {lab_pin.sym} 1260 1130 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1260 1100 0 0 {name=l140 lab=vss}
T {16 fins, on-resistance scales with its cap} 1220 1145 0 0 0.2 0.2 {}
C {sym/cap.sym} 1500 1100 0 0 {name=C18 value="\{23.9f*cscale\}"}
C {lab_pin.sym} 1500 1070 0 0 {name=l141 lab=ring3}
C {lab_pin.sym} 1500 1130 0 0 {name=l142 lab=bank3_1}
T {bit 1, 2.2 units, raised for its off-switch load} 1480 1145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1760 1100 0 0 {name=N26 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1780 1070 0 0 {name=l143 lab=bank3_1}
C {lab_pin.sym} 1740 1100 0 0 {name=l144 lab=band1}
C {lab_pin.sym} 1780 1130 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1780 1100 0 0 {name=l146 lab=vss}
T {32 fins, on-resistance scales with its cap} 1740 1145 0 0 0.2 0.2 {}
C {sym/cap.sym} 2020 1100 0 0 {name=C19 value="\{45.6f*cscale\}"}
C {lab_pin.sym} 2020 1070 0 0 {name=l147 lab=ring3}
C {lab_pin.sym} 2020 1130 0 0 {name=l148 lab=bank3_2}
T {bit 2, 4.2 units, raised for its off-switch load} 2000 1145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 1300 0 0 {name=N27 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 220 1270 0 0 {name=l149 lab=bank3_2}
C {lab_pin.sym} 180 1300 0 0 {name=l150 lab=band2}
C {lab_pin.sym} 220 1330 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l152 lab=vss}
T {64 fins, on-resistance scales with its cap} 180 1345 0 0 0.2 0.2 {}
C {sym/cap.sym} 460 1300 0 0 {name=C20 value="\{89.1f*cscale\}"}
C {lab_pin.sym} 460 1270 0 0 {name=l153 lab=ring3}
C {lab_pin.sym} 460 1330 0 0 {name=l154 lab=bank3_3}
T {bit 3, 8.2 units, raised for its off-switch load} 440 1345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 1300 0 0 {name=N28 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 740 1270 0 0 {name=l155 lab=bank3_3}
C {lab_pin.sym} 700 1300 0 0 {name=l156 lab=band3}
C {lab_pin.sym} 740 1330 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 740 1300 0 0 {name=l158 lab=vss}
T {128 fins, on-resistance scales with its cap} 700 1345 0 0 0.2 0.2 {}
C {sym/cap.sym} 980 1300 0 0 {name=C21 value="\{174f*cscale\}"}
C {lab_pin.sym} 980 1270 0 0 {name=l159 lab=ring3}
C {lab_pin.sym} 980 1330 0 0 {name=l160 lab=bank3_4}
T {bit 4, 16 units of 10.86 fF} 960 1345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1240 1300 0 0 {name=N29 model=nmos_rvt l=20n nfin=256}
C {lab_pin.sym} 1260 1270 0 0 {name=l161 lab=bank3_4}
C {lab_pin.sym} 1220 1300 0 0 {name=l162 lab=band4}
C {lab_pin.sym} 1260 1330 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l164 lab=vss}
T {256 fins, on-resistance scales with its cap} 1220 1345 0 0 0.2 0.2 {}
C {sym/cap.sym} 1500 1300 0 0 {name=C22 value="\{64f*cscale\}"}
C {lab_pin.sym} 1500 1270 0 0 {name=l165 lab=ring3}
C {lab_pin.sym} 1500 1330 0 0 {name=l166 lab=couple3}
T {AC coupling to the level restorer} 1480 1345 0 0 0.2 0.2 {}
C {sym/res.sym} 1760 1300 0 0 {name=R4 value="\{6.25k*rscale\}"}
C {lab_pin.sym} 1760 1270 0 0 {name=l167 lab=tap}
C {lab_pin.sym} 1760 1330 0 0 {name=l168 lab=couple3}
T {self-bias of the restorer} 1740 1345 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2020 1300 0 0 {name=N30 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2040 1270 0 0 {name=l169 lab=tap}
C {lab_pin.sym} 2000 1300 0 0 {name=l170 lab=couple3}
C {lab_pin.sym} 2040 1330 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2040 1300 0 0 {name=l172 lab=vdd}
T {scaled with the ring} 2000 1345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 1500 0 0 {name=N31 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 220 1470 0 0 {name=l173 lab=tap}
C {lab_pin.sym} 180 1500 0 0 {name=l174 lab=couple3}
C {lab_pin.sym} 220 1530 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l176 lab=vss}
T {scaled with the ring} 180 1545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 1500 0 0 {name=N32 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 480 1470 0 0 {name=l177 lab=out}
C {lab_pin.sym} 440 1500 0 0 {name=l178 lab=tap}
C {lab_pin.sym} 480 1530 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 480 1500 0 0 {name=l180 lab=vdd}
T {drives the divider and obuf} 440 1545 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 1500 0 0 {name=N33 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 740 1470 0 0 {name=l181 lab=out}
C {lab_pin.sym} 700 1500 0 0 {name=l182 lab=tap}
C {lab_pin.sym} 740 1530 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 740 1500 0 0 {name=l184 lab=vss}
T {drives the divider and obuf} 700 1545 0 0 0.2 0.2 {}
C {sym/res.sym} 980 1500 0 0 {name=R5 value="\{50k*rscale\}"}
C {lab_pin.sym} 980 1470 0 0 {name=l185 lab=nbias}
C {lab_pin.sym} 980 1530 0 0 {name=l186 lab=nfiltered}
T {with C23, a 650 ns pole on N1's gate} 960 1545 0 0 0.2 0.2 {}
C {sym/cap.sym} 1240 1500 0 0 {name=C23 value="\{13p*cscale\}"}
C {lab_pin.sym} 1240 1470 0 0 {name=l187 lab=nfiltered}
C {lab_pin.sym} 1240 1530 0 0 {name=l188 lab=vss}
T {cuts the bias cell's noise above 245 kHz} 1220 1545 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 1500 0 0 {name=N34 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 1470 0 0 {name=l189 lab=nbias}
C {lab_pin.sym} 1480 1500 0 0 {name=l190 lab=pre0}
C {lab_pin.sym} 1520 1530 0 0 {name=l191 lab=nfiltered}
C {lab_pin.sym} 1520 1500 0 0 {name=l192 lab=vss}
T {shorts R5 while pre is nonzero} 1480 1545 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1760 1500 0 0 {name=N35 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1780 1470 0 0 {name=l193 lab=nbias}
C {lab_pin.sym} 1740 1500 0 0 {name=l194 lab=pre1}
C {lab_pin.sym} 1780 1530 0 0 {name=l195 lab=nfiltered}
C {lab_pin.sym} 1780 1500 0 0 {name=l196 lab=vss}
T {parallel with N34, so pre0 or pre1 closes it} 1740 1545 0 0 0.2 0.2 {}
