v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=up}
C {ipin.sym} -400 120 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -400 280 0 0 {name=p8 lab=nbias}
C {ipin.sym} -400 320 0 0 {name=p9 lab=icp0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=icp1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=icp2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=icp3}
C {ipin.sym} -400 480 0 0 {name=p13 lab=trim0}
C {ipin.sym} -400 520 0 0 {name=p14 lab=trim1}
C {ipin.sym} -400 560 0 0 {name=p15 lab=trim2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=trim3}
C {ipin.sym} -400 640 0 0 {name=p17 lab=trim4}
T {bias copy and icp scaling} 0 -80 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ref_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {same as the bias unit: 5 uA} 40 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 0 0 0 {name=N2 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=ref_p_mid}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ref_p}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {stacked diode, 0.31 uA per fin} 360 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 0 0 0 {name=N3 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=ref_p}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ref_p}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=ref_p_mid}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
C {sym/pfet.sym} 0 160 0 0 {name=N4 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=scale_fixed_mid}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=ref_p}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=vdd}
T {8 units always on} 40 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 160 0 0 {name=N5 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 340 130 0 0 {name=l17 lab=scale_fixed}
C {lab_pin.sym} 300 160 0 0 {name=l18 lab=ref_p}
C {lab_pin.sym} 340 190 0 0 {name=l19 lab=scale_fixed_mid}
C {lab_pin.sym} 340 160 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 640 160 0 0 {name=N6 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 660 130 0 0 {name=l21 lab=scale_n}
C {lab_pin.sym} 620 160 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 660 190 0 0 {name=l23 lab=scale_fixed}
C {lab_pin.sym} 660 160 0 0 {name=l24 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 160 0 0 {name=N7 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 980 130 0 0 {name=l25 lab=scale_icp0_mid}
C {lab_pin.sym} 940 160 0 0 {name=l26 lab=ref_p}
C {lab_pin.sym} 980 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l28 lab=vdd}
T {1 fins: icp0 weight} 1000 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 160 0 0 {name=N8 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1300 130 0 0 {name=l29 lab=scale_icp0}
C {lab_pin.sym} 1260 160 0 0 {name=l30 lab=ref_p}
C {lab_pin.sym} 1300 190 0 0 {name=l31 lab=scale_icp0_mid}
C {lab_pin.sym} 1300 160 0 0 {name=l32 lab=vdd}
C {sym/nfet.sym} 1600 160 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 130 0 0 {name=l33 lab=scale_n}
C {lab_pin.sym} 1580 160 0 0 {name=l34 lab=icp0}
C {lab_pin.sym} 1620 190 0 0 {name=l35 lab=scale_icp0}
C {lab_pin.sym} 1620 160 0 0 {name=l36 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 320 0 0 {name=N10 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 20 290 0 0 {name=l37 lab=scale_icp1_mid}
C {lab_pin.sym} -20 320 0 0 {name=l38 lab=ref_p}
C {lab_pin.sym} 20 350 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l40 lab=vdd}
T {2 fins: icp1 weight} 40 330 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 320 0 0 {name=N11 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 340 290 0 0 {name=l41 lab=scale_icp1}
C {lab_pin.sym} 300 320 0 0 {name=l42 lab=ref_p}
C {lab_pin.sym} 340 350 0 0 {name=l43 lab=scale_icp1_mid}
C {lab_pin.sym} 340 320 0 0 {name=l44 lab=vdd}
C {sym/nfet.sym} 640 320 0 0 {name=N12 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 660 290 0 0 {name=l45 lab=scale_n}
C {lab_pin.sym} 620 320 0 0 {name=l46 lab=icp1}
C {lab_pin.sym} 660 350 0 0 {name=l47 lab=scale_icp1}
C {lab_pin.sym} 660 320 0 0 {name=l48 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 330 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 320 0 0 {name=N13 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 980 290 0 0 {name=l49 lab=scale_icp2_mid}
C {lab_pin.sym} 940 320 0 0 {name=l50 lab=ref_p}
C {lab_pin.sym} 980 350 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 980 320 0 0 {name=l52 lab=vdd}
T {4 fins: icp2 weight} 1000 330 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 320 0 0 {name=N14 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1300 290 0 0 {name=l53 lab=scale_icp2}
C {lab_pin.sym} 1260 320 0 0 {name=l54 lab=ref_p}
C {lab_pin.sym} 1300 350 0 0 {name=l55 lab=scale_icp2_mid}
C {lab_pin.sym} 1300 320 0 0 {name=l56 lab=vdd}
C {sym/nfet.sym} 1600 320 0 0 {name=N15 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 290 0 0 {name=l57 lab=scale_n}
C {lab_pin.sym} 1580 320 0 0 {name=l58 lab=icp2}
C {lab_pin.sym} 1620 350 0 0 {name=l59 lab=scale_icp2}
C {lab_pin.sym} 1620 320 0 0 {name=l60 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 330 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 480 0 0 {name=N16 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 20 450 0 0 {name=l61 lab=scale_icp3_mid}
C {lab_pin.sym} -20 480 0 0 {name=l62 lab=ref_p}
C {lab_pin.sym} 20 510 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l64 lab=vdd}
T {8 fins: icp3 weight} 40 490 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 480 0 0 {name=N17 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 340 450 0 0 {name=l65 lab=scale_icp3}
C {lab_pin.sym} 300 480 0 0 {name=l66 lab=ref_p}
C {lab_pin.sym} 340 510 0 0 {name=l67 lab=scale_icp3_mid}
C {lab_pin.sym} 340 480 0 0 {name=l68 lab=vdd}
C {sym/nfet.sym} 640 480 0 0 {name=N18 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 660 450 0 0 {name=l69 lab=scale_n}
C {lab_pin.sym} 620 480 0 0 {name=l70 lab=icp3}
C {lab_pin.sym} 660 510 0 0 {name=l71 lab=scale_icp3}
C {lab_pin.sym} 660 480 0 0 {name=l72 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 490 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 640 0 0 {name=N19 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 20 610 0 0 {name=l73 lab=scale_n}
C {lab_pin.sym} -20 640 0 0 {name=l74 lab=scale_n}
C {lab_pin.sym} 20 670 0 0 {name=l75 lab=scale_n_mid}
C {lab_pin.sym} 20 640 0 0 {name=l76 lab=vss}
T {stacked diode, 5 uA at icp = 8} 40 650 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 640 0 0 {name=N20 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 340 610 0 0 {name=l77 lab=scale_n_mid}
C {lab_pin.sym} 300 640 0 0 {name=l78 lab=scale_n}
C {lab_pin.sym} 340 670 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 340 640 0 0 {name=l80 lab=vss}
C {sym/nfet.sym} 640 640 0 0 {name=N21 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 660 610 0 0 {name=l81 lab=up_gate}
C {lab_pin.sym} 620 640 0 0 {name=l82 lab=scale_n}
C {lab_pin.sym} 660 670 0 0 {name=l83 lab=up_copy_mid}
C {lab_pin.sym} 660 640 0 0 {name=l84 lab=vss}
T {1:1 copy into the UP diode} 680 650 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 640 0 0 {name=N22 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 980 610 0 0 {name=l85 lab=up_copy_mid}
C {lab_pin.sym} 940 640 0 0 {name=l86 lab=scale_n}
C {lab_pin.sym} 980 670 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 980 640 0 0 {name=l88 lab=vss}
C {sym/pfet.sym} 1280 640 0 0 {name=N23 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1300 610 0 0 {name=l89 lab=up_gate_mid}
C {lab_pin.sym} 1260 640 0 0 {name=l90 lab=up_gate}
C {lab_pin.sym} 1300 670 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1300 640 0 0 {name=l92 lab=vdd}
T {UP diode, 1/10 of the UP source} 1320 650 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 640 0 0 {name=N24 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1620 610 0 0 {name=l93 lab=up_gate}
C {lab_pin.sym} 1580 640 0 0 {name=l94 lab=up_gate}
C {lab_pin.sym} 1620 670 0 0 {name=l95 lab=up_gate_mid}
C {lab_pin.sym} 1620 640 0 0 {name=l96 lab=vdd}
T {DN trim, (24 + trim) / 40} 0 760 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 840 0 0 {name=N25 model=pmos_rvt l=40n nfin=24}
C {lab_pin.sym} 20 810 0 0 {name=l97 lab=trim_fixed_mid}
C {lab_pin.sym} -20 840 0 0 {name=l98 lab=up_gate}
C {lab_pin.sym} 20 870 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 840 0 0 {name=l100 lab=vdd}
T {24 units always on} 40 850 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 840 0 0 {name=N26 model=pmos_rvt l=40n nfin=24}
C {lab_pin.sym} 340 810 0 0 {name=l101 lab=trim_fixed}
C {lab_pin.sym} 300 840 0 0 {name=l102 lab=up_gate}
C {lab_pin.sym} 340 870 0 0 {name=l103 lab=trim_fixed_mid}
C {lab_pin.sym} 340 840 0 0 {name=l104 lab=vdd}
C {sym/nfet.sym} 640 840 0 0 {name=N27 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 660 810 0 0 {name=l105 lab=dn_gate}
C {lab_pin.sym} 620 840 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 660 870 0 0 {name=l107 lab=trim_fixed}
C {lab_pin.sym} 660 840 0 0 {name=l108 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 850 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 840 0 0 {name=N28 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 980 810 0 0 {name=l109 lab=trim_trim0_mid}
C {lab_pin.sym} 940 840 0 0 {name=l110 lab=up_gate}
C {lab_pin.sym} 980 870 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 980 840 0 0 {name=l112 lab=vdd}
T {1 fins: trim0 weight} 1000 850 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 840 0 0 {name=N29 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1300 810 0 0 {name=l113 lab=trim_trim0}
C {lab_pin.sym} 1260 840 0 0 {name=l114 lab=up_gate}
C {lab_pin.sym} 1300 870 0 0 {name=l115 lab=trim_trim0_mid}
C {lab_pin.sym} 1300 840 0 0 {name=l116 lab=vdd}
C {sym/nfet.sym} 1600 840 0 0 {name=N30 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 810 0 0 {name=l117 lab=dn_gate}
C {lab_pin.sym} 1580 840 0 0 {name=l118 lab=trim0}
C {lab_pin.sym} 1620 870 0 0 {name=l119 lab=trim_trim0}
C {lab_pin.sym} 1620 840 0 0 {name=l120 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 850 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1000 0 0 {name=N31 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=trim_trim1_mid}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=up_gate}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
T {2 fins: trim1 weight} 40 1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1000 0 0 {name=N32 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 340 970 0 0 {name=l125 lab=trim_trim1}
C {lab_pin.sym} 300 1000 0 0 {name=l126 lab=up_gate}
C {lab_pin.sym} 340 1030 0 0 {name=l127 lab=trim_trim1_mid}
C {lab_pin.sym} 340 1000 0 0 {name=l128 lab=vdd}
C {sym/nfet.sym} 640 1000 0 0 {name=N33 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 660 970 0 0 {name=l129 lab=dn_gate}
C {lab_pin.sym} 620 1000 0 0 {name=l130 lab=trim1}
C {lab_pin.sym} 660 1030 0 0 {name=l131 lab=trim_trim1}
C {lab_pin.sym} 660 1000 0 0 {name=l132 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 1000 0 0 {name=N34 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 980 970 0 0 {name=l133 lab=trim_trim2_mid}
C {lab_pin.sym} 940 1000 0 0 {name=l134 lab=up_gate}
C {lab_pin.sym} 980 1030 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l136 lab=vdd}
T {4 fins: trim2 weight} 1000 1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 1000 0 0 {name=N35 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1300 970 0 0 {name=l137 lab=trim_trim2}
C {lab_pin.sym} 1260 1000 0 0 {name=l138 lab=up_gate}
C {lab_pin.sym} 1300 1030 0 0 {name=l139 lab=trim_trim2_mid}
C {lab_pin.sym} 1300 1000 0 0 {name=l140 lab=vdd}
C {sym/nfet.sym} 1600 1000 0 0 {name=N36 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 970 0 0 {name=l141 lab=dn_gate}
C {lab_pin.sym} 1580 1000 0 0 {name=l142 lab=trim2}
C {lab_pin.sym} 1620 1030 0 0 {name=l143 lab=trim_trim2}
C {lab_pin.sym} 1620 1000 0 0 {name=l144 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 1010 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1160 0 0 {name=N37 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 20 1130 0 0 {name=l145 lab=trim_trim3_mid}
C {lab_pin.sym} -20 1160 0 0 {name=l146 lab=up_gate}
C {lab_pin.sym} 20 1190 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1160 0 0 {name=l148 lab=vdd}
T {8 fins: trim3 weight} 40 1170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 1160 0 0 {name=N38 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 340 1130 0 0 {name=l149 lab=trim_trim3}
C {lab_pin.sym} 300 1160 0 0 {name=l150 lab=up_gate}
C {lab_pin.sym} 340 1190 0 0 {name=l151 lab=trim_trim3_mid}
C {lab_pin.sym} 340 1160 0 0 {name=l152 lab=vdd}
C {sym/nfet.sym} 640 1160 0 0 {name=N39 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 660 1130 0 0 {name=l153 lab=dn_gate}
C {lab_pin.sym} 620 1160 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 660 1190 0 0 {name=l155 lab=trim_trim3}
C {lab_pin.sym} 660 1160 0 0 {name=l156 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 1170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 1160 0 0 {name=N40 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 980 1130 0 0 {name=l157 lab=trim_trim4_mid}
C {lab_pin.sym} 940 1160 0 0 {name=l158 lab=up_gate}
C {lab_pin.sym} 980 1190 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 980 1160 0 0 {name=l160 lab=vdd}
T {16 fins: trim4 weight} 1000 1170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 1160 0 0 {name=N41 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1300 1130 0 0 {name=l161 lab=trim_trim4}
C {lab_pin.sym} 1260 1160 0 0 {name=l162 lab=up_gate}
C {lab_pin.sym} 1300 1190 0 0 {name=l163 lab=trim_trim4_mid}
C {lab_pin.sym} 1300 1160 0 0 {name=l164 lab=vdd}
C {sym/nfet.sym} 1600 1160 0 0 {name=N42 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 1130 0 0 {name=l165 lab=dn_gate}
C {lab_pin.sym} 1580 1160 0 0 {name=l166 lab=trim4}
C {lab_pin.sym} 1620 1190 0 0 {name=l167 lab=trim_trim4}
C {lab_pin.sym} 1620 1160 0 0 {name=l168 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 1170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1320 0 0 {name=N43 model=nmos_rvt l=40n nfin=40}
C {lab_pin.sym} 20 1290 0 0 {name=l169 lab=dn_gate}
C {lab_pin.sym} -20 1320 0 0 {name=l170 lab=dn_gate}
C {lab_pin.sym} 20 1350 0 0 {name=l171 lab=dn_gate_mid}
C {lab_pin.sym} 20 1320 0 0 {name=l172 lab=vss}
T {DN diode, 40 fins at 12.5 uA for trim = 16} 40 1330 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 1320 0 0 {name=N44 model=nmos_rvt l=40n nfin=40}
C {lab_pin.sym} 340 1290 0 0 {name=l173 lab=dn_gate_mid}
C {lab_pin.sym} 300 1320 0 0 {name=l174 lab=dn_gate}
C {lab_pin.sym} 340 1350 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 340 1320 0 0 {name=l176 lab=vss}
T {sources and steering} 0 2000 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 2080 0 0 {name=N45 model=pmos_rvt l=40n nfin=160}
C {lab_pin.sym} 20 2050 0 0 {name=l177 lab=up_source_mid}
C {lab_pin.sym} -20 2080 0 0 {name=l178 lab=up_gate}
C {lab_pin.sym} 20 2110 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l180 lab=vdd}
T {160 fins stacked: 0.31 uA per fin keeps 0.15 V headroom} 40 2090 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 2080 0 0 {name=N46 model=pmos_rvt l=40n nfin=160}
C {lab_pin.sym} 340 2050 0 0 {name=l181 lab=up_common}
C {lab_pin.sym} 300 2080 0 0 {name=l182 lab=up_gate}
C {lab_pin.sym} 340 2110 0 0 {name=l183 lab=up_source_mid}
C {lab_pin.sym} 340 2080 0 0 {name=l184 lab=vdd}
C {sym/pfet.sym} 640 2080 0 0 {name=N47 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 660 2050 0 0 {name=l185 lab=vctrl}
C {lab_pin.sym} 620 2080 0 0 {name=l186 lab=upb}
C {lab_pin.sym} 660 2110 0 0 {name=l187 lab=up_common}
C {lab_pin.sym} 660 2080 0 0 {name=l188 lab=vdd}
T {steering, about 20 mV drop at 72 uA} 680 2090 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 2080 0 0 {name=N48 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 980 2050 0 0 {name=l189 lab=dump}
C {lab_pin.sym} 940 2080 0 0 {name=l190 lab=up}
C {lab_pin.sym} 980 2110 0 0 {name=l191 lab=up_common}
C {lab_pin.sym} 980 2080 0 0 {name=l192 lab=vdd}
T {matches the vctrl side} 1000 2090 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 2240 0 0 {name=N49 model=nmos_rvt l=40n nfin=160}
C {lab_pin.sym} 20 2210 0 0 {name=l193 lab=dn_common}
C {lab_pin.sym} -20 2240 0 0 {name=l194 lab=dn_gate}
C {lab_pin.sym} 20 2270 0 0 {name=l195 lab=dn_source_mid}
C {lab_pin.sym} 20 2240 0 0 {name=l196 lab=vss}
T {160 fins stacked, as the UP source} 40 2250 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 2240 0 0 {name=N50 model=nmos_rvt l=40n nfin=160}
C {lab_pin.sym} 340 2210 0 0 {name=l197 lab=dn_source_mid}
C {lab_pin.sym} 300 2240 0 0 {name=l198 lab=dn_gate}
C {lab_pin.sym} 340 2270 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 2240 0 0 {name=l200 lab=vss}
C {sym/nfet.sym} 640 2240 0 0 {name=N51 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 660 2210 0 0 {name=l201 lab=vctrl}
C {lab_pin.sym} 620 2240 0 0 {name=l202 lab=dn}
C {lab_pin.sym} 660 2270 0 0 {name=l203 lab=dn_common}
C {lab_pin.sym} 660 2240 0 0 {name=l204 lab=vss}
T {steering, about 20 mV drop} 680 2250 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 2240 0 0 {name=N52 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 980 2210 0 0 {name=l205 lab=dump}
C {lab_pin.sym} 940 2240 0 0 {name=l206 lab=dnb}
C {lab_pin.sym} 980 2270 0 0 {name=l207 lab=dn_common}
C {lab_pin.sym} 980 2240 0 0 {name=l208 lab=vss}
T {matches the vctrl side} 1000 2250 0 0 0.2 0.2 {}
T {dump follower, complementary inputs} 0 2500 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 2580 0 0 {name=N53 model=nmos_rvt l=40n nfin=6}
C {lab_pin.sym} 20 2550 0 0 {name=l209 lab=follow_ntail}
C {lab_pin.sym} -20 2580 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 20 2610 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 20 2580 0 0 {name=l212 lab=vss}
T {15 uA, three bias units} 40 2590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 2580 0 0 {name=N54 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 340 2550 0 0 {name=l213 lab=follow_nload}
C {lab_pin.sym} 300 2580 0 0 {name=l214 lab=vctrl}
C {lab_pin.sym} 340 2610 0 0 {name=l215 lab=follow_ntail}
C {lab_pin.sym} 340 2580 0 0 {name=l216 lab=vss}
T {slvt pair works down to vctrl = 0.25 V} 360 2590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 2580 0 0 {name=N55 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 660 2550 0 0 {name=l217 lab=dump}
C {lab_pin.sym} 620 2580 0 0 {name=l218 lab=dump}
C {lab_pin.sym} 660 2610 0 0 {name=l219 lab=follow_ntail}
C {lab_pin.sym} 660 2580 0 0 {name=l220 lab=vss}
C {sym/pfet.sym} 960 2580 0 0 {name=N56 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 980 2550 0 0 {name=l221 lab=follow_nload}
C {lab_pin.sym} 940 2580 0 0 {name=l222 lab=follow_nload}
C {lab_pin.sym} 980 2610 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 980 2580 0 0 {name=l224 lab=vdd}
T {slvt load leaves drain headroom at vctrl = 0.5 V} 1000 2590 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 2580 0 0 {name=N57 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1300 2550 0 0 {name=l225 lab=dump}
C {lab_pin.sym} 1260 2580 0 0 {name=l226 lab=follow_nload}
C {lab_pin.sym} 1300 2610 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1300 2580 0 0 {name=l228 lab=vdd}
C {sym/pfet.sym} 0 2740 0 0 {name=N58 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 20 2710 0 0 {name=l229 lab=follow_ptail_mid}
C {lab_pin.sym} -20 2740 0 0 {name=l230 lab=ref_p}
C {lab_pin.sym} 20 2770 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 20 2740 0 0 {name=l232 lab=vdd}
T {15 uA from the reference diode} 40 2750 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 2740 0 0 {name=N59 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 340 2710 0 0 {name=l233 lab=follow_ptail}
C {lab_pin.sym} 300 2740 0 0 {name=l234 lab=ref_p}
C {lab_pin.sym} 340 2770 0 0 {name=l235 lab=follow_ptail_mid}
C {lab_pin.sym} 340 2740 0 0 {name=l236 lab=vdd}
C {sym/pfet.sym} 640 2740 0 0 {name=N60 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 660 2710 0 0 {name=l237 lab=follow_pload}
C {lab_pin.sym} 620 2740 0 0 {name=l238 lab=vctrl}
C {lab_pin.sym} 660 2770 0 0 {name=l239 lab=follow_ptail}
C {lab_pin.sym} 660 2740 0 0 {name=l240 lab=vdd}
T {slvt pair works up to vctrl = 0.35 V} 680 2750 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 2740 0 0 {name=N61 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 980 2710 0 0 {name=l241 lab=dump}
C {lab_pin.sym} 940 2740 0 0 {name=l242 lab=dump}
C {lab_pin.sym} 980 2770 0 0 {name=l243 lab=follow_ptail}
C {lab_pin.sym} 980 2740 0 0 {name=l244 lab=vdd}
C {sym/nfet.sym} 1280 2740 0 0 {name=N62 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1300 2710 0 0 {name=l245 lab=follow_pload}
C {lab_pin.sym} 1260 2740 0 0 {name=l246 lab=follow_pload}
C {lab_pin.sym} 1300 2770 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1300 2740 0 0 {name=l248 lab=vss}
T {slvt load keeps the input pair out of triode at 0.15 V} 1320 2750 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 2740 0 0 {name=N63 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1620 2710 0 0 {name=l249 lab=dump}
C {lab_pin.sym} 1580 2740 0 0 {name=l250 lab=follow_pload}
C {lab_pin.sym} 1620 2770 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1620 2740 0 0 {name=l252 lab=vss}
C {sym/cap.sym} 0 2900 0 0 {name=C1 value="\{0.5p*cscale\}"}
C {lab_pin.sym} 0 2870 0 0 {name=l253 lab=dump}
C {lab_pin.sym} 0 2930 0 0 {name=l254 lab=vss}
T {holds dump through a 50 ps pulse} 40 2910 0 0 0.2 0.2 {}
