v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pre0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=pre1}
T {filter} 0 -80 0 0 0.4 0.4 {}
C {sym/res.sym} 0 0 0 0 {name=R1 value="\{4k*rscale\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=c1_top}
T {zero at 1.1 MHz with C1} 40 10 0 0 0.2 0.2 {}
C {sym/cap.sym} 320 0 0 0 {name=C1 value="\{36p*cscale\}"}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=c1_top}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=vss}
C {sym/cap.sym} 640 0 0 0 {name=C2 value="\{2.8p*cscale\}"}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
T {C1/C2 = 13 for 60 deg} 680 10 0 0 0.2 0.2 {}
T {precharge decode} 0 240 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 320 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 290 0 0 {name=l7 lab=pre0_b}
C {lab_pin.sym} -20 320 0 0 {name=l8 lab=pre0}
C {lab_pin.sym} 20 350 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l10 lab=vdd}
T {static logic, minimum} 40 330 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 320 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 340 290 0 0 {name=l11 lab=pre0_b}
C {lab_pin.sym} 300 320 0 0 {name=l12 lab=pre0}
C {lab_pin.sym} 340 350 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 340 320 0 0 {name=l14 lab=vss}
C {sym/pfet.sym} 640 320 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 660 290 0 0 {name=l15 lab=pre1_b}
C {lab_pin.sym} 620 320 0 0 {name=l16 lab=pre1}
C {lab_pin.sym} 660 350 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 660 320 0 0 {name=l18 lab=vdd}
C {sym/nfet.sym} 960 320 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 290 0 0 {name=l19 lab=pre1_b}
C {lab_pin.sym} 940 320 0 0 {name=l20 lab=pre1}
C {lab_pin.sym} 980 350 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 980 320 0 0 {name=l22 lab=vss}
C {sym/pfet.sym} 0 480 0 0 {name=N5 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 450 0 0 {name=l23 lab=idle_mid}
C {lab_pin.sym} -20 480 0 0 {name=l24 lab=pre0}
C {lab_pin.sym} 20 510 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l26 lab=vdd}
T {NOR: idle when pre = 0} 40 490 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 480 0 0 {name=N6 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 340 450 0 0 {name=l27 lab=idle}
C {lab_pin.sym} 300 480 0 0 {name=l28 lab=pre1}
C {lab_pin.sym} 340 510 0 0 {name=l29 lab=idle_mid}
C {lab_pin.sym} 340 480 0 0 {name=l30 lab=vdd}
C {sym/nfet.sym} 640 480 0 0 {name=N7 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 660 450 0 0 {name=l31 lab=idle}
C {lab_pin.sym} 620 480 0 0 {name=l32 lab=pre0}
C {lab_pin.sym} 660 510 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 660 480 0 0 {name=l34 lab=vss}
C {sym/nfet.sym} 960 480 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 450 0 0 {name=l35 lab=idle}
C {lab_pin.sym} 940 480 0 0 {name=l36 lab=pre1}
C {lab_pin.sym} 980 510 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 980 480 0 0 {name=l38 lab=vss}
C {sym/pfet.sym} 1280 480 0 0 {name=N9 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1300 450 0 0 {name=l39 lab=active}
C {lab_pin.sym} 1260 480 0 0 {name=l40 lab=idle}
C {lab_pin.sym} 1300 510 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1300 480 0 0 {name=l42 lab=vdd}
T {drives 120 fins of switch gate} 1320 490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 480 0 0 {name=N10 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1620 450 0 0 {name=l43 lab=active}
C {lab_pin.sym} 1580 480 0 0 {name=l44 lab=idle}
C {lab_pin.sym} 1620 510 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=l46 lab=vss}
T {ladder, 4k total, gated at the top} 0 720 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 800 0 0 {name=N11 model=pmos_rvt l=20n nfin=128}
C {lab_pin.sym} 20 770 0 0 {name=l47 lab=ladder_top}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=idle}
C {lab_pin.sym} 20 830 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l50 lab=vdd}
T {128 fins, about 80 ohm, taken off R2} 40 810 0 0 0.2 0.2 {}
C {sym/res.sym} 320 800 0 0 {name=R2 value="\{1.32k*rscale\}"}
C {lab_pin.sym} 320 770 0 0 {name=l51 lab=ladder_top}
C {lab_pin.sym} 320 830 0 0 {name=l52 lab=tap65}
T {1.4k less the header} 360 810 0 0 0.2 0.2 {}
C {sym/res.sym} 640 800 0 0 {name=R3 value="\{0.6k*rscale\}"}
C {lab_pin.sym} 640 770 0 0 {name=l53 lab=tap65}
C {lab_pin.sym} 640 830 0 0 {name=l54 lab=tap50}
C {sym/res.sym} 960 800 0 0 {name=R4 value="\{0.8k*rscale\}"}
C {lab_pin.sym} 960 770 0 0 {name=l55 lab=tap50}
C {lab_pin.sym} 960 830 0 0 {name=l56 lab=tap30}
C {sym/res.sym} 1280 800 0 0 {name=R5 value="\{1.2k*rscale\}"}
C {lab_pin.sym} 1280 770 0 0 {name=l57 lab=tap30}
C {lab_pin.sym} 1280 830 0 0 {name=l58 lab=vss}
T {tap select} 0 1080 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 1160 0 0 {name=N12 model=nmos_rvt l=20n nfin=96}
C {lab_pin.sym} 20 1130 0 0 {name=l59 lab=upper}
C {lab_pin.sym} -20 1160 0 0 {name=l60 lab=pre0}
C {lab_pin.sym} 20 1190 0 0 {name=l61 lab=tap65}
C {lab_pin.sym} 20 1160 0 0 {name=l62 lab=vss}
T {96 fins: the switch pairs sit near mid-rail, where 24 fins added 2 kohm at ss} 40 1170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1160 0 0 {name=N13 model=pmos_rvt l=20n nfin=96}
C {lab_pin.sym} 340 1130 0 0 {name=l63 lab=upper}
C {lab_pin.sym} 300 1160 0 0 {name=l64 lab=pre0_b}
C {lab_pin.sym} 340 1190 0 0 {name=l65 lab=tap65}
C {lab_pin.sym} 340 1160 0 0 {name=l66 lab=vdd}
C {sym/nfet.sym} 640 1160 0 0 {name=N14 model=nmos_rvt l=20n nfin=96}
C {lab_pin.sym} 660 1130 0 0 {name=l67 lab=upper}
C {lab_pin.sym} 620 1160 0 0 {name=l68 lab=pre0_b}
C {lab_pin.sym} 660 1190 0 0 {name=l69 lab=tap50}
C {lab_pin.sym} 660 1160 0 0 {name=l70 lab=vss}
T {96 fins: the switch pairs sit near mid-rail, where 24 fins added 2 kohm at ss} 680 1170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 1160 0 0 {name=N15 model=pmos_rvt l=20n nfin=96}
C {lab_pin.sym} 980 1130 0 0 {name=l71 lab=upper}
C {lab_pin.sym} 940 1160 0 0 {name=l72 lab=pre0}
C {lab_pin.sym} 980 1190 0 0 {name=l73 lab=tap50}
C {lab_pin.sym} 980 1160 0 0 {name=l74 lab=vdd}
C {sym/nfet.sym} 1280 1160 0 0 {name=N16 model=nmos_rvt l=20n nfin=96}
C {lab_pin.sym} 1300 1130 0 0 {name=l75 lab=pre_bus}
C {lab_pin.sym} 1260 1160 0 0 {name=l76 lab=pre1}
C {lab_pin.sym} 1300 1190 0 0 {name=l77 lab=upper}
C {lab_pin.sym} 1300 1160 0 0 {name=l78 lab=vss}
T {96 fins: the switch pairs sit near mid-rail, where 24 fins added 2 kohm at ss} 1320 1170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1160 0 0 {name=N17 model=pmos_rvt l=20n nfin=96}
C {lab_pin.sym} 1620 1130 0 0 {name=l79 lab=pre_bus}
C {lab_pin.sym} 1580 1160 0 0 {name=l80 lab=pre1_b}
C {lab_pin.sym} 1620 1190 0 0 {name=l81 lab=upper}
C {lab_pin.sym} 1620 1160 0 0 {name=l82 lab=vdd}
C {sym/nfet.sym} 0 1320 0 0 {name=N18 model=nmos_rvt l=20n nfin=96}
C {lab_pin.sym} 20 1290 0 0 {name=l83 lab=pre_bus}
C {lab_pin.sym} -20 1320 0 0 {name=l84 lab=pre1_b}
C {lab_pin.sym} 20 1350 0 0 {name=l85 lab=tap30}
C {lab_pin.sym} 20 1320 0 0 {name=l86 lab=vss}
T {96 fins: the switch pairs sit near mid-rail, where 24 fins added 2 kohm at ss} 40 1330 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1320 0 0 {name=N19 model=pmos_rvt l=20n nfin=96}
C {lab_pin.sym} 340 1290 0 0 {name=l87 lab=pre_bus}
C {lab_pin.sym} 300 1320 0 0 {name=l88 lab=pre1}
C {lab_pin.sym} 340 1350 0 0 {name=l89 lab=tap30}
C {lab_pin.sym} 340 1320 0 0 {name=l90 lab=vdd}
T {output switches} 0 1480 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 1560 0 0 {name=N20 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 20 1530 0 0 {name=l91 lab=vctrl}
C {lab_pin.sym} -20 1560 0 0 {name=l92 lab=active}
C {lab_pin.sym} 20 1590 0 0 {name=l93 lab=pre_bus}
C {lab_pin.sym} 20 1560 0 0 {name=l94 lab=vss}
T {64 fins rvt: fast precharge, low leakage} 40 1570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1560 0 0 {name=N21 model=pmos_rvt l=20n nfin=64}
C {lab_pin.sym} 340 1530 0 0 {name=l95 lab=vctrl}
C {lab_pin.sym} 300 1560 0 0 {name=l96 lab=idle}
C {lab_pin.sym} 340 1590 0 0 {name=l97 lab=pre_bus}
C {lab_pin.sym} 340 1560 0 0 {name=l98 lab=vdd}
C {sym/nfet.sym} 640 1560 0 0 {name=N22 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 660 1530 0 0 {name=l99 lab=c1_top}
C {lab_pin.sym} 620 1560 0 0 {name=l100 lab=active}
C {lab_pin.sym} 660 1590 0 0 {name=l101 lab=pre_bus}
C {lab_pin.sym} 660 1560 0 0 {name=l102 lab=vss}
T {C1 is charged directly, not through R1} 680 1570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 1560 0 0 {name=N23 model=pmos_rvt l=20n nfin=64}
C {lab_pin.sym} 980 1530 0 0 {name=l103 lab=c1_top}
C {lab_pin.sym} 940 1560 0 0 {name=l104 lab=idle}
C {lab_pin.sym} 980 1590 0 0 {name=l105 lab=pre_bus}
C {lab_pin.sym} 980 1560 0 0 {name=l106 lab=vdd}
