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
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=ref_p_1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ref_p}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {stacked diode, 0.31 uA per fin} 360 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 0 0 0 {name=N3 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=ref_p}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=ref_p}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=ref_p_1}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
C {sym/pfet.sym} 960 0 0 0 {name=N4 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=scale_fixed_1}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ref_p}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {8 units always on} 1000 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 0 0 0 {name=N5 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=scale_fixed}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ref_p}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=scale_fixed_1}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 1600 0 0 0 {name=N6 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=scale_n}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=scale_fixed}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1920 0 0 0 {name=N7 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=scale_icp0_1}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=ref_p}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {1 fins: icp0 weight} 1960 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2240 0 0 0 {name=N8 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=scale_icp0}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=ref_p}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=scale_icp0_1}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
C {sym/nfet.sym} 2560 0 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2580 -30 0 0 {name=l33 lab=scale_n}
C {lab_pin.sym} 2540 0 0 0 {name=l34 lab=icp0}
C {lab_pin.sym} 2580 30 0 0 {name=l35 lab=scale_icp0}
C {lab_pin.sym} 2580 0 0 0 {name=l36 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 2600 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 160 0 0 {name=N10 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 20 130 0 0 {name=l37 lab=scale_icp1_1}
C {lab_pin.sym} -20 160 0 0 {name=l38 lab=ref_p}
C {lab_pin.sym} 20 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l40 lab=vdd}
T {2 fins: icp1 weight} 40 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 160 0 0 {name=N11 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 340 130 0 0 {name=l41 lab=scale_icp1}
C {lab_pin.sym} 300 160 0 0 {name=l42 lab=ref_p}
C {lab_pin.sym} 340 190 0 0 {name=l43 lab=scale_icp1_1}
C {lab_pin.sym} 340 160 0 0 {name=l44 lab=vdd}
C {sym/nfet.sym} 640 160 0 0 {name=N12 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 660 130 0 0 {name=l45 lab=scale_n}
C {lab_pin.sym} 620 160 0 0 {name=l46 lab=icp1}
C {lab_pin.sym} 660 190 0 0 {name=l47 lab=scale_icp1}
C {lab_pin.sym} 660 160 0 0 {name=l48 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 160 0 0 {name=N13 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 980 130 0 0 {name=l49 lab=scale_icp2_1}
C {lab_pin.sym} 940 160 0 0 {name=l50 lab=ref_p}
C {lab_pin.sym} 980 190 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l52 lab=vdd}
T {4 fins: icp2 weight} 1000 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 160 0 0 {name=N14 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1300 130 0 0 {name=l53 lab=scale_icp2}
C {lab_pin.sym} 1260 160 0 0 {name=l54 lab=ref_p}
C {lab_pin.sym} 1300 190 0 0 {name=l55 lab=scale_icp2_1}
C {lab_pin.sym} 1300 160 0 0 {name=l56 lab=vdd}
C {sym/nfet.sym} 1600 160 0 0 {name=N15 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 130 0 0 {name=l57 lab=scale_n}
C {lab_pin.sym} 1580 160 0 0 {name=l58 lab=icp2}
C {lab_pin.sym} 1620 190 0 0 {name=l59 lab=scale_icp2}
C {lab_pin.sym} 1620 160 0 0 {name=l60 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1920 160 0 0 {name=N16 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1940 130 0 0 {name=l61 lab=scale_icp3_1}
C {lab_pin.sym} 1900 160 0 0 {name=l62 lab=ref_p}
C {lab_pin.sym} 1940 190 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1940 160 0 0 {name=l64 lab=vdd}
T {8 fins: icp3 weight} 1960 170 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2240 160 0 0 {name=N17 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 2260 130 0 0 {name=l65 lab=scale_icp3}
C {lab_pin.sym} 2220 160 0 0 {name=l66 lab=ref_p}
C {lab_pin.sym} 2260 190 0 0 {name=l67 lab=scale_icp3_1}
C {lab_pin.sym} 2260 160 0 0 {name=l68 lab=vdd}
C {sym/nfet.sym} 2560 160 0 0 {name=N18 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2580 130 0 0 {name=l69 lab=scale_n}
C {lab_pin.sym} 2540 160 0 0 {name=l70 lab=icp3}
C {lab_pin.sym} 2580 190 0 0 {name=l71 lab=scale_icp3}
C {lab_pin.sym} 2580 160 0 0 {name=l72 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 2600 170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 320 0 0 {name=N19 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 20 290 0 0 {name=l73 lab=scale_n_1}
C {lab_pin.sym} -20 320 0 0 {name=l74 lab=scale_n}
C {lab_pin.sym} 20 350 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l76 lab=vss}
T {stacked diode, 5 uA at icp = 8} 40 330 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 320 0 0 {name=N20 model=nmos_rvt l=40n nfin=16}
C {lab_pin.sym} 340 290 0 0 {name=l77 lab=scale_n}
C {lab_pin.sym} 300 320 0 0 {name=l78 lab=scale_n}
C {lab_pin.sym} 340 350 0 0 {name=l79 lab=scale_n_1}
C {lab_pin.sym} 340 320 0 0 {name=l80 lab=vss}
C {sym/nfet.sym} 640 320 0 0 {name=N21 model=nmos_rvt l=40n nfin=40}
C {lab_pin.sym} 660 290 0 0 {name=l81 lab=up_copy_1}
C {lab_pin.sym} 620 320 0 0 {name=l82 lab=scale_n}
C {lab_pin.sym} 660 350 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 660 320 0 0 {name=l84 lab=vss}
T {40 fins copy 12.5 uA into the UP diode} 680 330 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 320 0 0 {name=N22 model=nmos_rvt l=40n nfin=40}
C {lab_pin.sym} 980 290 0 0 {name=l85 lab=up_gate}
C {lab_pin.sym} 940 320 0 0 {name=l86 lab=scale_n}
C {lab_pin.sym} 980 350 0 0 {name=l87 lab=up_copy_1}
C {lab_pin.sym} 980 320 0 0 {name=l88 lab=vss}
T {UP diode, a stack with source degeneration} 0 560 0 0 0.4 0.4 {}
C {sym/res.sym} 0 640 0 0 {name=R1 value="\{2.4k*rscale\}"}
C {lab_pin.sym} 0 610 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 0 670 0 0 {name=l90 lab=up_diode_foot}
T {30 mV at 12.5 uA} 40 650 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 640 0 0 {name=N23 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 340 610 0 0 {name=l91 lab=up_diode_1}
C {lab_pin.sym} 300 640 0 0 {name=l92 lab=up_gate}
C {lab_pin.sym} 340 670 0 0 {name=l93 lab=up_diode_foot}
C {lab_pin.sym} 340 640 0 0 {name=l94 lab=vdd}
T {80 fins, eight in series so their offsets average} 360 650 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 640 0 0 {name=N24 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 660 610 0 0 {name=l95 lab=up_diode_2}
C {lab_pin.sym} 620 640 0 0 {name=l96 lab=up_gate}
C {lab_pin.sym} 660 670 0 0 {name=l97 lab=up_diode_1}
C {lab_pin.sym} 660 640 0 0 {name=l98 lab=vdd}
C {sym/pfet.sym} 960 640 0 0 {name=N25 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 980 610 0 0 {name=l99 lab=up_diode_3}
C {lab_pin.sym} 940 640 0 0 {name=l100 lab=up_gate}
C {lab_pin.sym} 980 670 0 0 {name=l101 lab=up_diode_2}
C {lab_pin.sym} 980 640 0 0 {name=l102 lab=vdd}
C {sym/pfet.sym} 1280 640 0 0 {name=N26 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 1300 610 0 0 {name=l103 lab=up_diode_4}
C {lab_pin.sym} 1260 640 0 0 {name=l104 lab=up_gate}
C {lab_pin.sym} 1300 670 0 0 {name=l105 lab=up_diode_3}
C {lab_pin.sym} 1300 640 0 0 {name=l106 lab=vdd}
C {sym/pfet.sym} 1600 640 0 0 {name=N27 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 1620 610 0 0 {name=l107 lab=up_diode_5}
C {lab_pin.sym} 1580 640 0 0 {name=l108 lab=up_gate}
C {lab_pin.sym} 1620 670 0 0 {name=l109 lab=up_diode_4}
C {lab_pin.sym} 1620 640 0 0 {name=l110 lab=vdd}
C {sym/pfet.sym} 1920 640 0 0 {name=N28 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 1940 610 0 0 {name=l111 lab=up_diode_6}
C {lab_pin.sym} 1900 640 0 0 {name=l112 lab=up_gate}
C {lab_pin.sym} 1940 670 0 0 {name=l113 lab=up_diode_5}
C {lab_pin.sym} 1940 640 0 0 {name=l114 lab=vdd}
C {sym/pfet.sym} 2240 640 0 0 {name=N29 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 2260 610 0 0 {name=l115 lab=up_diode_7}
C {lab_pin.sym} 2220 640 0 0 {name=l116 lab=up_gate}
C {lab_pin.sym} 2260 670 0 0 {name=l117 lab=up_diode_6}
C {lab_pin.sym} 2260 640 0 0 {name=l118 lab=vdd}
C {sym/pfet.sym} 2560 640 0 0 {name=N30 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 2580 610 0 0 {name=l119 lab=up_gate}
C {lab_pin.sym} 2540 640 0 0 {name=l120 lab=up_gate}
C {lab_pin.sym} 2580 670 0 0 {name=l121 lab=up_diode_7}
C {lab_pin.sym} 2580 640 0 0 {name=l122 lab=vdd}
T {DN trim, (24 + trim) / 40} 0 880 0 0 0.4 0.4 {}
C {sym/res.sym} 0 960 0 0 {name=R2 value="\{4k*rscale\}"}
C {lab_pin.sym} 0 930 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 0 990 0 0 {name=l124 lab=trim_fixed_foot}
T {30 mV at 7.5 uA} 40 970 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 960 0 0 {name=N31 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 340 930 0 0 {name=l125 lab=trim_fixed_1}
C {lab_pin.sym} 300 960 0 0 {name=l126 lab=up_gate}
C {lab_pin.sym} 340 990 0 0 {name=l127 lab=trim_fixed_foot}
C {lab_pin.sym} 340 960 0 0 {name=l128 lab=vdd}
T {48 fins, 24 units always on} 360 970 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 960 0 0 {name=N32 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 660 930 0 0 {name=l129 lab=trim_fixed_2}
C {lab_pin.sym} 620 960 0 0 {name=l130 lab=up_gate}
C {lab_pin.sym} 660 990 0 0 {name=l131 lab=trim_fixed_1}
C {lab_pin.sym} 660 960 0 0 {name=l132 lab=vdd}
C {sym/pfet.sym} 960 960 0 0 {name=N33 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 980 930 0 0 {name=l133 lab=trim_fixed_3}
C {lab_pin.sym} 940 960 0 0 {name=l134 lab=up_gate}
C {lab_pin.sym} 980 990 0 0 {name=l135 lab=trim_fixed_2}
C {lab_pin.sym} 980 960 0 0 {name=l136 lab=vdd}
C {sym/pfet.sym} 1280 960 0 0 {name=N34 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 1300 930 0 0 {name=l137 lab=trim_fixed_4}
C {lab_pin.sym} 1260 960 0 0 {name=l138 lab=up_gate}
C {lab_pin.sym} 1300 990 0 0 {name=l139 lab=trim_fixed_3}
C {lab_pin.sym} 1300 960 0 0 {name=l140 lab=vdd}
C {sym/pfet.sym} 1600 960 0 0 {name=N35 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 1620 930 0 0 {name=l141 lab=trim_fixed_5}
C {lab_pin.sym} 1580 960 0 0 {name=l142 lab=up_gate}
C {lab_pin.sym} 1620 990 0 0 {name=l143 lab=trim_fixed_4}
C {lab_pin.sym} 1620 960 0 0 {name=l144 lab=vdd}
C {sym/pfet.sym} 1920 960 0 0 {name=N36 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 1940 930 0 0 {name=l145 lab=trim_fixed_6}
C {lab_pin.sym} 1900 960 0 0 {name=l146 lab=up_gate}
C {lab_pin.sym} 1940 990 0 0 {name=l147 lab=trim_fixed_5}
C {lab_pin.sym} 1940 960 0 0 {name=l148 lab=vdd}
C {sym/pfet.sym} 2240 960 0 0 {name=N37 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 2260 930 0 0 {name=l149 lab=trim_fixed_7}
C {lab_pin.sym} 2220 960 0 0 {name=l150 lab=up_gate}
C {lab_pin.sym} 2260 990 0 0 {name=l151 lab=trim_fixed_6}
C {lab_pin.sym} 2260 960 0 0 {name=l152 lab=vdd}
C {sym/pfet.sym} 2560 960 0 0 {name=N38 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 2580 930 0 0 {name=l153 lab=trim_fixed}
C {lab_pin.sym} 2540 960 0 0 {name=l154 lab=up_gate}
C {lab_pin.sym} 2580 990 0 0 {name=l155 lab=trim_fixed_7}
C {lab_pin.sym} 2580 960 0 0 {name=l156 lab=vdd}
C {sym/nfet.sym} 0 1120 0 0 {name=N39 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 1090 0 0 {name=l157 lab=dn_gate}
C {lab_pin.sym} -20 1120 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 20 1150 0 0 {name=l159 lab=trim_fixed}
C {lab_pin.sym} 20 1120 0 0 {name=l160 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 40 1130 0 0 0.2 0.2 {}
C {sym/res.sym} 320 1120 0 0 {name=R3 value="\{96k*rscale\}"}
C {lab_pin.sym} 320 1090 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 320 1150 0 0 {name=l162 lab=trim_bit0_foot}
T {30 mV at 0.3125 uA} 360 1130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 1120 0 0 {name=N40 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 660 1090 0 0 {name=l163 lab=trim_bit0_1}
C {lab_pin.sym} 620 1120 0 0 {name=l164 lab=up_gate}
C {lab_pin.sym} 660 1150 0 0 {name=l165 lab=trim_bit0_foot}
C {lab_pin.sym} 660 1120 0 0 {name=l166 lab=vdd}
T {2 fins: trim0 weight} 680 1130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 1120 0 0 {name=N41 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 980 1090 0 0 {name=l167 lab=trim_bit0_2}
C {lab_pin.sym} 940 1120 0 0 {name=l168 lab=up_gate}
C {lab_pin.sym} 980 1150 0 0 {name=l169 lab=trim_bit0_1}
C {lab_pin.sym} 980 1120 0 0 {name=l170 lab=vdd}
C {sym/pfet.sym} 1280 1120 0 0 {name=N42 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1300 1090 0 0 {name=l171 lab=trim_bit0_3}
C {lab_pin.sym} 1260 1120 0 0 {name=l172 lab=up_gate}
C {lab_pin.sym} 1300 1150 0 0 {name=l173 lab=trim_bit0_2}
C {lab_pin.sym} 1300 1120 0 0 {name=l174 lab=vdd}
C {sym/pfet.sym} 1600 1120 0 0 {name=N43 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1620 1090 0 0 {name=l175 lab=trim_bit0_4}
C {lab_pin.sym} 1580 1120 0 0 {name=l176 lab=up_gate}
C {lab_pin.sym} 1620 1150 0 0 {name=l177 lab=trim_bit0_3}
C {lab_pin.sym} 1620 1120 0 0 {name=l178 lab=vdd}
C {sym/pfet.sym} 1920 1120 0 0 {name=N44 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 1940 1090 0 0 {name=l179 lab=trim_bit0_5}
C {lab_pin.sym} 1900 1120 0 0 {name=l180 lab=up_gate}
C {lab_pin.sym} 1940 1150 0 0 {name=l181 lab=trim_bit0_4}
C {lab_pin.sym} 1940 1120 0 0 {name=l182 lab=vdd}
C {sym/pfet.sym} 2240 1120 0 0 {name=N45 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 2260 1090 0 0 {name=l183 lab=trim_bit0_6}
C {lab_pin.sym} 2220 1120 0 0 {name=l184 lab=up_gate}
C {lab_pin.sym} 2260 1150 0 0 {name=l185 lab=trim_bit0_5}
C {lab_pin.sym} 2260 1120 0 0 {name=l186 lab=vdd}
C {sym/pfet.sym} 2560 1120 0 0 {name=N46 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 2580 1090 0 0 {name=l187 lab=trim_bit0_7}
C {lab_pin.sym} 2540 1120 0 0 {name=l188 lab=up_gate}
C {lab_pin.sym} 2580 1150 0 0 {name=l189 lab=trim_bit0_6}
C {lab_pin.sym} 2580 1120 0 0 {name=l190 lab=vdd}
C {sym/pfet.sym} 0 1280 0 0 {name=N47 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 20 1250 0 0 {name=l191 lab=trim_bit0}
C {lab_pin.sym} -20 1280 0 0 {name=l192 lab=up_gate}
C {lab_pin.sym} 20 1310 0 0 {name=l193 lab=trim_bit0_7}
C {lab_pin.sym} 20 1280 0 0 {name=l194 lab=vdd}
C {sym/nfet.sym} 320 1280 0 0 {name=N48 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 340 1250 0 0 {name=l195 lab=dn_gate}
C {lab_pin.sym} 300 1280 0 0 {name=l196 lab=trim0}
C {lab_pin.sym} 340 1310 0 0 {name=l197 lab=trim_bit0}
C {lab_pin.sym} 340 1280 0 0 {name=l198 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 360 1290 0 0 0.2 0.2 {}
C {sym/res.sym} 640 1280 0 0 {name=R4 value="\{48k*rscale\}"}
C {lab_pin.sym} 640 1250 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 640 1310 0 0 {name=l200 lab=trim_bit1_foot}
T {30 mV at 0.625 uA} 680 1290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 1280 0 0 {name=N49 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 980 1250 0 0 {name=l201 lab=trim_bit1_1}
C {lab_pin.sym} 940 1280 0 0 {name=l202 lab=up_gate}
C {lab_pin.sym} 980 1310 0 0 {name=l203 lab=trim_bit1_foot}
C {lab_pin.sym} 980 1280 0 0 {name=l204 lab=vdd}
T {4 fins: trim1 weight} 1000 1290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 1280 0 0 {name=N50 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1300 1250 0 0 {name=l205 lab=trim_bit1_2}
C {lab_pin.sym} 1260 1280 0 0 {name=l206 lab=up_gate}
C {lab_pin.sym} 1300 1310 0 0 {name=l207 lab=trim_bit1_1}
C {lab_pin.sym} 1300 1280 0 0 {name=l208 lab=vdd}
C {sym/pfet.sym} 1600 1280 0 0 {name=N51 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1620 1250 0 0 {name=l209 lab=trim_bit1_3}
C {lab_pin.sym} 1580 1280 0 0 {name=l210 lab=up_gate}
C {lab_pin.sym} 1620 1310 0 0 {name=l211 lab=trim_bit1_2}
C {lab_pin.sym} 1620 1280 0 0 {name=l212 lab=vdd}
C {sym/pfet.sym} 1920 1280 0 0 {name=N52 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 1940 1250 0 0 {name=l213 lab=trim_bit1_4}
C {lab_pin.sym} 1900 1280 0 0 {name=l214 lab=up_gate}
C {lab_pin.sym} 1940 1310 0 0 {name=l215 lab=trim_bit1_3}
C {lab_pin.sym} 1940 1280 0 0 {name=l216 lab=vdd}
C {sym/pfet.sym} 2240 1280 0 0 {name=N53 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 2260 1250 0 0 {name=l217 lab=trim_bit1_5}
C {lab_pin.sym} 2220 1280 0 0 {name=l218 lab=up_gate}
C {lab_pin.sym} 2260 1310 0 0 {name=l219 lab=trim_bit1_4}
C {lab_pin.sym} 2260 1280 0 0 {name=l220 lab=vdd}
C {sym/pfet.sym} 2560 1280 0 0 {name=N54 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 2580 1250 0 0 {name=l221 lab=trim_bit1_6}
C {lab_pin.sym} 2540 1280 0 0 {name=l222 lab=up_gate}
C {lab_pin.sym} 2580 1310 0 0 {name=l223 lab=trim_bit1_5}
C {lab_pin.sym} 2580 1280 0 0 {name=l224 lab=vdd}
C {sym/pfet.sym} 0 1440 0 0 {name=N55 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 20 1410 0 0 {name=l225 lab=trim_bit1_7}
C {lab_pin.sym} -20 1440 0 0 {name=l226 lab=up_gate}
C {lab_pin.sym} 20 1470 0 0 {name=l227 lab=trim_bit1_6}
C {lab_pin.sym} 20 1440 0 0 {name=l228 lab=vdd}
C {sym/pfet.sym} 320 1440 0 0 {name=N56 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 340 1410 0 0 {name=l229 lab=trim_bit1}
C {lab_pin.sym} 300 1440 0 0 {name=l230 lab=up_gate}
C {lab_pin.sym} 340 1470 0 0 {name=l231 lab=trim_bit1_7}
C {lab_pin.sym} 340 1440 0 0 {name=l232 lab=vdd}
C {sym/nfet.sym} 640 1440 0 0 {name=N57 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 660 1410 0 0 {name=l233 lab=dn_gate}
C {lab_pin.sym} 620 1440 0 0 {name=l234 lab=trim1}
C {lab_pin.sym} 660 1470 0 0 {name=l235 lab=trim_bit1}
C {lab_pin.sym} 660 1440 0 0 {name=l236 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 1450 0 0 0.2 0.2 {}
C {sym/res.sym} 960 1440 0 0 {name=R5 value="\{24k*rscale\}"}
C {lab_pin.sym} 960 1410 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 960 1470 0 0 {name=l238 lab=trim_bit2_foot}
T {30 mV at 1.25 uA} 1000 1450 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 1440 0 0 {name=N58 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1300 1410 0 0 {name=l239 lab=trim_bit2_1}
C {lab_pin.sym} 1260 1440 0 0 {name=l240 lab=up_gate}
C {lab_pin.sym} 1300 1470 0 0 {name=l241 lab=trim_bit2_foot}
C {lab_pin.sym} 1300 1440 0 0 {name=l242 lab=vdd}
T {8 fins: trim2 weight} 1320 1450 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1440 0 0 {name=N59 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1620 1410 0 0 {name=l243 lab=trim_bit2_2}
C {lab_pin.sym} 1580 1440 0 0 {name=l244 lab=up_gate}
C {lab_pin.sym} 1620 1470 0 0 {name=l245 lab=trim_bit2_1}
C {lab_pin.sym} 1620 1440 0 0 {name=l246 lab=vdd}
C {sym/pfet.sym} 1920 1440 0 0 {name=N60 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 1940 1410 0 0 {name=l247 lab=trim_bit2_3}
C {lab_pin.sym} 1900 1440 0 0 {name=l248 lab=up_gate}
C {lab_pin.sym} 1940 1470 0 0 {name=l249 lab=trim_bit2_2}
C {lab_pin.sym} 1940 1440 0 0 {name=l250 lab=vdd}
C {sym/pfet.sym} 2240 1440 0 0 {name=N61 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 2260 1410 0 0 {name=l251 lab=trim_bit2_4}
C {lab_pin.sym} 2220 1440 0 0 {name=l252 lab=up_gate}
C {lab_pin.sym} 2260 1470 0 0 {name=l253 lab=trim_bit2_3}
C {lab_pin.sym} 2260 1440 0 0 {name=l254 lab=vdd}
C {sym/pfet.sym} 2560 1440 0 0 {name=N62 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 2580 1410 0 0 {name=l255 lab=trim_bit2_5}
C {lab_pin.sym} 2540 1440 0 0 {name=l256 lab=up_gate}
C {lab_pin.sym} 2580 1470 0 0 {name=l257 lab=trim_bit2_4}
C {lab_pin.sym} 2580 1440 0 0 {name=l258 lab=vdd}
C {sym/pfet.sym} 0 1600 0 0 {name=N63 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 20 1570 0 0 {name=l259 lab=trim_bit2_6}
C {lab_pin.sym} -20 1600 0 0 {name=l260 lab=up_gate}
C {lab_pin.sym} 20 1630 0 0 {name=l261 lab=trim_bit2_5}
C {lab_pin.sym} 20 1600 0 0 {name=l262 lab=vdd}
C {sym/pfet.sym} 320 1600 0 0 {name=N64 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 340 1570 0 0 {name=l263 lab=trim_bit2_7}
C {lab_pin.sym} 300 1600 0 0 {name=l264 lab=up_gate}
C {lab_pin.sym} 340 1630 0 0 {name=l265 lab=trim_bit2_6}
C {lab_pin.sym} 340 1600 0 0 {name=l266 lab=vdd}
C {sym/pfet.sym} 640 1600 0 0 {name=N65 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 660 1570 0 0 {name=l267 lab=trim_bit2}
C {lab_pin.sym} 620 1600 0 0 {name=l268 lab=up_gate}
C {lab_pin.sym} 660 1630 0 0 {name=l269 lab=trim_bit2_7}
C {lab_pin.sym} 660 1600 0 0 {name=l270 lab=vdd}
C {sym/nfet.sym} 960 1600 0 0 {name=N66 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 980 1570 0 0 {name=l271 lab=dn_gate}
C {lab_pin.sym} 940 1600 0 0 {name=l272 lab=trim2}
C {lab_pin.sym} 980 1630 0 0 {name=l273 lab=trim_bit2}
C {lab_pin.sym} 980 1600 0 0 {name=l274 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1000 1610 0 0 0.2 0.2 {}
C {sym/res.sym} 1280 1600 0 0 {name=R6 value="\{12k*rscale\}"}
C {lab_pin.sym} 1280 1570 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1280 1630 0 0 {name=l276 lab=trim_bit3_foot}
T {30 mV at 2.5 uA} 1320 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1600 0 0 {name=N67 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1620 1570 0 0 {name=l277 lab=trim_bit3_1}
C {lab_pin.sym} 1580 1600 0 0 {name=l278 lab=up_gate}
C {lab_pin.sym} 1620 1630 0 0 {name=l279 lab=trim_bit3_foot}
C {lab_pin.sym} 1620 1600 0 0 {name=l280 lab=vdd}
T {16 fins: trim3 weight} 1640 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1920 1600 0 0 {name=N68 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 1940 1570 0 0 {name=l281 lab=trim_bit3_2}
C {lab_pin.sym} 1900 1600 0 0 {name=l282 lab=up_gate}
C {lab_pin.sym} 1940 1630 0 0 {name=l283 lab=trim_bit3_1}
C {lab_pin.sym} 1940 1600 0 0 {name=l284 lab=vdd}
C {sym/pfet.sym} 2240 1600 0 0 {name=N69 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 2260 1570 0 0 {name=l285 lab=trim_bit3_3}
C {lab_pin.sym} 2220 1600 0 0 {name=l286 lab=up_gate}
C {lab_pin.sym} 2260 1630 0 0 {name=l287 lab=trim_bit3_2}
C {lab_pin.sym} 2260 1600 0 0 {name=l288 lab=vdd}
C {sym/pfet.sym} 2560 1600 0 0 {name=N70 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 2580 1570 0 0 {name=l289 lab=trim_bit3_4}
C {lab_pin.sym} 2540 1600 0 0 {name=l290 lab=up_gate}
C {lab_pin.sym} 2580 1630 0 0 {name=l291 lab=trim_bit3_3}
C {lab_pin.sym} 2580 1600 0 0 {name=l292 lab=vdd}
C {sym/pfet.sym} 0 1760 0 0 {name=N71 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 20 1730 0 0 {name=l293 lab=trim_bit3_5}
C {lab_pin.sym} -20 1760 0 0 {name=l294 lab=up_gate}
C {lab_pin.sym} 20 1790 0 0 {name=l295 lab=trim_bit3_4}
C {lab_pin.sym} 20 1760 0 0 {name=l296 lab=vdd}
C {sym/pfet.sym} 320 1760 0 0 {name=N72 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 340 1730 0 0 {name=l297 lab=trim_bit3_6}
C {lab_pin.sym} 300 1760 0 0 {name=l298 lab=up_gate}
C {lab_pin.sym} 340 1790 0 0 {name=l299 lab=trim_bit3_5}
C {lab_pin.sym} 340 1760 0 0 {name=l300 lab=vdd}
C {sym/pfet.sym} 640 1760 0 0 {name=N73 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 660 1730 0 0 {name=l301 lab=trim_bit3_7}
C {lab_pin.sym} 620 1760 0 0 {name=l302 lab=up_gate}
C {lab_pin.sym} 660 1790 0 0 {name=l303 lab=trim_bit3_6}
C {lab_pin.sym} 660 1760 0 0 {name=l304 lab=vdd}
C {sym/pfet.sym} 960 1760 0 0 {name=N74 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 980 1730 0 0 {name=l305 lab=trim_bit3}
C {lab_pin.sym} 940 1760 0 0 {name=l306 lab=up_gate}
C {lab_pin.sym} 980 1790 0 0 {name=l307 lab=trim_bit3_7}
C {lab_pin.sym} 980 1760 0 0 {name=l308 lab=vdd}
C {sym/nfet.sym} 1280 1760 0 0 {name=N75 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1300 1730 0 0 {name=l309 lab=dn_gate}
C {lab_pin.sym} 1260 1760 0 0 {name=l310 lab=trim3}
C {lab_pin.sym} 1300 1790 0 0 {name=l311 lab=trim_bit3}
C {lab_pin.sym} 1300 1760 0 0 {name=l312 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1320 1770 0 0 0.2 0.2 {}
C {sym/res.sym} 1600 1760 0 0 {name=R7 value="\{6k*rscale\}"}
C {lab_pin.sym} 1600 1730 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1600 1790 0 0 {name=l314 lab=trim_bit4_foot}
T {30 mV at 5 uA} 1640 1770 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1920 1760 0 0 {name=N76 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 1940 1730 0 0 {name=l315 lab=trim_bit4_1}
C {lab_pin.sym} 1900 1760 0 0 {name=l316 lab=up_gate}
C {lab_pin.sym} 1940 1790 0 0 {name=l317 lab=trim_bit4_foot}
C {lab_pin.sym} 1940 1760 0 0 {name=l318 lab=vdd}
T {32 fins: trim4 weight} 1960 1770 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2240 1760 0 0 {name=N77 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 2260 1730 0 0 {name=l319 lab=trim_bit4_2}
C {lab_pin.sym} 2220 1760 0 0 {name=l320 lab=up_gate}
C {lab_pin.sym} 2260 1790 0 0 {name=l321 lab=trim_bit4_1}
C {lab_pin.sym} 2260 1760 0 0 {name=l322 lab=vdd}
C {sym/pfet.sym} 2560 1760 0 0 {name=N78 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 2580 1730 0 0 {name=l323 lab=trim_bit4_3}
C {lab_pin.sym} 2540 1760 0 0 {name=l324 lab=up_gate}
C {lab_pin.sym} 2580 1790 0 0 {name=l325 lab=trim_bit4_2}
C {lab_pin.sym} 2580 1760 0 0 {name=l326 lab=vdd}
C {sym/pfet.sym} 0 1920 0 0 {name=N79 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 20 1890 0 0 {name=l327 lab=trim_bit4_4}
C {lab_pin.sym} -20 1920 0 0 {name=l328 lab=up_gate}
C {lab_pin.sym} 20 1950 0 0 {name=l329 lab=trim_bit4_3}
C {lab_pin.sym} 20 1920 0 0 {name=l330 lab=vdd}
C {sym/pfet.sym} 320 1920 0 0 {name=N80 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 340 1890 0 0 {name=l331 lab=trim_bit4_5}
C {lab_pin.sym} 300 1920 0 0 {name=l332 lab=up_gate}
C {lab_pin.sym} 340 1950 0 0 {name=l333 lab=trim_bit4_4}
C {lab_pin.sym} 340 1920 0 0 {name=l334 lab=vdd}
C {sym/pfet.sym} 640 1920 0 0 {name=N81 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 660 1890 0 0 {name=l335 lab=trim_bit4_6}
C {lab_pin.sym} 620 1920 0 0 {name=l336 lab=up_gate}
C {lab_pin.sym} 660 1950 0 0 {name=l337 lab=trim_bit4_5}
C {lab_pin.sym} 660 1920 0 0 {name=l338 lab=vdd}
C {sym/pfet.sym} 960 1920 0 0 {name=N82 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 980 1890 0 0 {name=l339 lab=trim_bit4_7}
C {lab_pin.sym} 940 1920 0 0 {name=l340 lab=up_gate}
C {lab_pin.sym} 980 1950 0 0 {name=l341 lab=trim_bit4_6}
C {lab_pin.sym} 980 1920 0 0 {name=l342 lab=vdd}
C {sym/pfet.sym} 1280 1920 0 0 {name=N83 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 1300 1890 0 0 {name=l343 lab=trim_bit4}
C {lab_pin.sym} 1260 1920 0 0 {name=l344 lab=up_gate}
C {lab_pin.sym} 1300 1950 0 0 {name=l345 lab=trim_bit4_7}
C {lab_pin.sym} 1300 1920 0 0 {name=l346 lab=vdd}
C {sym/nfet.sym} 1600 1920 0 0 {name=N84 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 1890 0 0 {name=l347 lab=dn_gate}
C {lab_pin.sym} 1580 1920 0 0 {name=l348 lab=trim4}
C {lab_pin.sym} 1620 1950 0 0 {name=l349 lab=trim_bit4}
C {lab_pin.sym} 1620 1920 0 0 {name=l350 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 1930 0 0 0.2 0.2 {}
C {sym/res.sym} 1920 1920 0 0 {name=R8 value="\{2.4k*rscale\}"}
C {lab_pin.sym} 1920 1890 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1920 1950 0 0 {name=l352 lab=dn_diode_foot}
T {30 mV at 12.5 uA} 1960 1930 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2240 1920 0 0 {name=N85 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 2260 1890 0 0 {name=l353 lab=dn_diode_1}
C {lab_pin.sym} 2220 1920 0 0 {name=l354 lab=dn_gate}
C {lab_pin.sym} 2260 1950 0 0 {name=l355 lab=dn_diode_foot}
C {lab_pin.sym} 2260 1920 0 0 {name=l356 lab=vss}
T {DN diode, 80 fins at 12.5 uA for trim = 16, sixteen in series; slvt leaves the trim legs their headroom} 2280 1930 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2560 1920 0 0 {name=N86 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 2580 1890 0 0 {name=l357 lab=dn_diode_2}
C {lab_pin.sym} 2540 1920 0 0 {name=l358 lab=dn_gate}
C {lab_pin.sym} 2580 1950 0 0 {name=l359 lab=dn_diode_1}
C {lab_pin.sym} 2580 1920 0 0 {name=l360 lab=vss}
C {sym/nfet.sym} 0 2080 0 0 {name=N87 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 20 2050 0 0 {name=l361 lab=dn_diode_3}
C {lab_pin.sym} -20 2080 0 0 {name=l362 lab=dn_gate}
C {lab_pin.sym} 20 2110 0 0 {name=l363 lab=dn_diode_2}
C {lab_pin.sym} 20 2080 0 0 {name=l364 lab=vss}
C {sym/nfet.sym} 320 2080 0 0 {name=N88 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 340 2050 0 0 {name=l365 lab=dn_diode_4}
C {lab_pin.sym} 300 2080 0 0 {name=l366 lab=dn_gate}
C {lab_pin.sym} 340 2110 0 0 {name=l367 lab=dn_diode_3}
C {lab_pin.sym} 340 2080 0 0 {name=l368 lab=vss}
C {sym/nfet.sym} 640 2080 0 0 {name=N89 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 660 2050 0 0 {name=l369 lab=dn_diode_5}
C {lab_pin.sym} 620 2080 0 0 {name=l370 lab=dn_gate}
C {lab_pin.sym} 660 2110 0 0 {name=l371 lab=dn_diode_4}
C {lab_pin.sym} 660 2080 0 0 {name=l372 lab=vss}
C {sym/nfet.sym} 960 2080 0 0 {name=N90 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 980 2050 0 0 {name=l373 lab=dn_diode_6}
C {lab_pin.sym} 940 2080 0 0 {name=l374 lab=dn_gate}
C {lab_pin.sym} 980 2110 0 0 {name=l375 lab=dn_diode_5}
C {lab_pin.sym} 980 2080 0 0 {name=l376 lab=vss}
C {sym/nfet.sym} 1280 2080 0 0 {name=N91 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 1300 2050 0 0 {name=l377 lab=dn_diode_7}
C {lab_pin.sym} 1260 2080 0 0 {name=l378 lab=dn_gate}
C {lab_pin.sym} 1300 2110 0 0 {name=l379 lab=dn_diode_6}
C {lab_pin.sym} 1300 2080 0 0 {name=l380 lab=vss}
C {sym/nfet.sym} 1600 2080 0 0 {name=N92 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 1620 2050 0 0 {name=l381 lab=dn_diode_8}
C {lab_pin.sym} 1580 2080 0 0 {name=l382 lab=dn_gate}
C {lab_pin.sym} 1620 2110 0 0 {name=l383 lab=dn_diode_7}
C {lab_pin.sym} 1620 2080 0 0 {name=l384 lab=vss}
C {sym/nfet.sym} 1920 2080 0 0 {name=N93 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 1940 2050 0 0 {name=l385 lab=dn_diode_9}
C {lab_pin.sym} 1900 2080 0 0 {name=l386 lab=dn_gate}
C {lab_pin.sym} 1940 2110 0 0 {name=l387 lab=dn_diode_8}
C {lab_pin.sym} 1940 2080 0 0 {name=l388 lab=vss}
C {sym/nfet.sym} 2240 2080 0 0 {name=N94 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 2260 2050 0 0 {name=l389 lab=dn_diode_10}
C {lab_pin.sym} 2220 2080 0 0 {name=l390 lab=dn_gate}
C {lab_pin.sym} 2260 2110 0 0 {name=l391 lab=dn_diode_9}
C {lab_pin.sym} 2260 2080 0 0 {name=l392 lab=vss}
C {sym/nfet.sym} 2560 2080 0 0 {name=N95 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 2580 2050 0 0 {name=l393 lab=dn_diode_11}
C {lab_pin.sym} 2540 2080 0 0 {name=l394 lab=dn_gate}
C {lab_pin.sym} 2580 2110 0 0 {name=l395 lab=dn_diode_10}
C {lab_pin.sym} 2580 2080 0 0 {name=l396 lab=vss}
C {sym/nfet.sym} 0 2240 0 0 {name=N96 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 20 2210 0 0 {name=l397 lab=dn_diode_12}
C {lab_pin.sym} -20 2240 0 0 {name=l398 lab=dn_gate}
C {lab_pin.sym} 20 2270 0 0 {name=l399 lab=dn_diode_11}
C {lab_pin.sym} 20 2240 0 0 {name=l400 lab=vss}
C {sym/nfet.sym} 320 2240 0 0 {name=N97 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 340 2210 0 0 {name=l401 lab=dn_diode_13}
C {lab_pin.sym} 300 2240 0 0 {name=l402 lab=dn_gate}
C {lab_pin.sym} 340 2270 0 0 {name=l403 lab=dn_diode_12}
C {lab_pin.sym} 340 2240 0 0 {name=l404 lab=vss}
C {sym/nfet.sym} 640 2240 0 0 {name=N98 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 660 2210 0 0 {name=l405 lab=dn_diode_14}
C {lab_pin.sym} 620 2240 0 0 {name=l406 lab=dn_gate}
C {lab_pin.sym} 660 2270 0 0 {name=l407 lab=dn_diode_13}
C {lab_pin.sym} 660 2240 0 0 {name=l408 lab=vss}
C {sym/nfet.sym} 960 2240 0 0 {name=N99 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 980 2210 0 0 {name=l409 lab=dn_diode_15}
C {lab_pin.sym} 940 2240 0 0 {name=l410 lab=dn_gate}
C {lab_pin.sym} 980 2270 0 0 {name=l411 lab=dn_diode_14}
C {lab_pin.sym} 980 2240 0 0 {name=l412 lab=vss}
C {sym/nfet.sym} 1280 2240 0 0 {name=N100 model=nmos_slvt l=40n nfin=80}
C {lab_pin.sym} 1300 2210 0 0 {name=l413 lab=dn_gate}
C {lab_pin.sym} 1260 2240 0 0 {name=l414 lab=dn_gate}
C {lab_pin.sym} 1300 2270 0 0 {name=l415 lab=dn_diode_15}
C {lab_pin.sym} 1300 2240 0 0 {name=l416 lab=vss}
T {sources and steering} 0 2480 0 0 0.4 0.4 {}
C {sym/res.sym} 0 2560 0 0 {name=R9 value="\{600*rscale\}"}
C {lab_pin.sym} 0 2530 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 0 2590 0 0 {name=l418 lab=up_source_foot}
T {30 mV at 50 uA} 40 2570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 2560 0 0 {name=N101 model=pmos_rvt l=40n nfin=320}
C {lab_pin.sym} 340 2530 0 0 {name=l419 lab=up_source_1}
C {lab_pin.sym} 300 2560 0 0 {name=l420 lab=up_gate}
C {lab_pin.sym} 340 2590 0 0 {name=l421 lab=up_source_foot}
C {lab_pin.sym} 340 2560 0 0 {name=l422 lab=vdd}
T {320 fins, 4x the UP diode, stacked as it} 360 2570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 2560 0 0 {name=N102 model=pmos_rvt l=40n nfin=320}
C {lab_pin.sym} 660 2530 0 0 {name=l423 lab=up_source_2}
C {lab_pin.sym} 620 2560 0 0 {name=l424 lab=up_gate}
C {lab_pin.sym} 660 2590 0 0 {name=l425 lab=up_source_1}
C {lab_pin.sym} 660 2560 0 0 {name=l426 lab=vdd}
C {sym/pfet.sym} 960 2560 0 0 {name=N103 model=pmos_rvt l=40n nfin=320}
C {lab_pin.sym} 980 2530 0 0 {name=l427 lab=up_source_3}
C {lab_pin.sym} 940 2560 0 0 {name=l428 lab=up_gate}
C {lab_pin.sym} 980 2590 0 0 {name=l429 lab=up_source_2}
C {lab_pin.sym} 980 2560 0 0 {name=l430 lab=vdd}
C {sym/pfet.sym} 1280 2560 0 0 {name=N104 model=pmos_rvt l=40n nfin=320}
C {lab_pin.sym} 1300 2530 0 0 {name=l431 lab=up_source_4}
C {lab_pin.sym} 1260 2560 0 0 {name=l432 lab=up_gate}
C {lab_pin.sym} 1300 2590 0 0 {name=l433 lab=up_source_3}
C {lab_pin.sym} 1300 2560 0 0 {name=l434 lab=vdd}
C {sym/pfet.sym} 1600 2560 0 0 {name=N105 model=pmos_rvt l=40n nfin=320}
C {lab_pin.sym} 1620 2530 0 0 {name=l435 lab=up_source_5}
C {lab_pin.sym} 1580 2560 0 0 {name=l436 lab=up_gate}
C {lab_pin.sym} 1620 2590 0 0 {name=l437 lab=up_source_4}
C {lab_pin.sym} 1620 2560 0 0 {name=l438 lab=vdd}
C {sym/pfet.sym} 1920 2560 0 0 {name=N106 model=pmos_rvt l=40n nfin=320}
C {lab_pin.sym} 1940 2530 0 0 {name=l439 lab=up_source_6}
C {lab_pin.sym} 1900 2560 0 0 {name=l440 lab=up_gate}
C {lab_pin.sym} 1940 2590 0 0 {name=l441 lab=up_source_5}
C {lab_pin.sym} 1940 2560 0 0 {name=l442 lab=vdd}
C {sym/pfet.sym} 2240 2560 0 0 {name=N107 model=pmos_rvt l=40n nfin=320}
C {lab_pin.sym} 2260 2530 0 0 {name=l443 lab=up_source_7}
C {lab_pin.sym} 2220 2560 0 0 {name=l444 lab=up_gate}
C {lab_pin.sym} 2260 2590 0 0 {name=l445 lab=up_source_6}
C {lab_pin.sym} 2260 2560 0 0 {name=l446 lab=vdd}
C {sym/pfet.sym} 2560 2560 0 0 {name=N108 model=pmos_rvt l=40n nfin=320}
C {lab_pin.sym} 2580 2530 0 0 {name=l447 lab=up_common}
C {lab_pin.sym} 2540 2560 0 0 {name=l448 lab=up_gate}
C {lab_pin.sym} 2580 2590 0 0 {name=l449 lab=up_source_7}
C {lab_pin.sym} 2580 2560 0 0 {name=l450 lab=vdd}
C {sym/pfet.sym} 0 2720 0 0 {name=N109 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 2690 0 0 {name=l451 lab=vctrl}
C {lab_pin.sym} -20 2720 0 0 {name=l452 lab=upb}
C {lab_pin.sym} 20 2750 0 0 {name=l453 lab=up_common}
C {lab_pin.sym} 20 2720 0 0 {name=l454 lab=vdd}
T {24 fins leave the source its headroom at ss} 40 2730 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 2720 0 0 {name=N110 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 340 2690 0 0 {name=l455 lab=dump}
C {lab_pin.sym} 300 2720 0 0 {name=l456 lab=up}
C {lab_pin.sym} 340 2750 0 0 {name=l457 lab=up_common}
C {lab_pin.sym} 340 2720 0 0 {name=l458 lab=vdd}
T {matches the vctrl side} 360 2730 0 0 0.2 0.2 {}
C {sym/res.sym} 640 2720 0 0 {name=R10 value="\{600*rscale\}"}
C {lab_pin.sym} 640 2690 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 640 2750 0 0 {name=l460 lab=dn_source_foot}
T {30 mV at 50 uA} 680 2730 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 2720 0 0 {name=N111 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 980 2690 0 0 {name=l461 lab=dn_source_1}
C {lab_pin.sym} 940 2720 0 0 {name=l462 lab=dn_gate}
C {lab_pin.sym} 980 2750 0 0 {name=l463 lab=dn_source_foot}
C {lab_pin.sym} 980 2720 0 0 {name=l464 lab=vss}
T {320 fins, 4x the DN diode, stacked as it} 1000 2730 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1280 2720 0 0 {name=N112 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 1300 2690 0 0 {name=l465 lab=dn_source_2}
C {lab_pin.sym} 1260 2720 0 0 {name=l466 lab=dn_gate}
C {lab_pin.sym} 1300 2750 0 0 {name=l467 lab=dn_source_1}
C {lab_pin.sym} 1300 2720 0 0 {name=l468 lab=vss}
C {sym/nfet.sym} 1600 2720 0 0 {name=N113 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 1620 2690 0 0 {name=l469 lab=dn_source_3}
C {lab_pin.sym} 1580 2720 0 0 {name=l470 lab=dn_gate}
C {lab_pin.sym} 1620 2750 0 0 {name=l471 lab=dn_source_2}
C {lab_pin.sym} 1620 2720 0 0 {name=l472 lab=vss}
C {sym/nfet.sym} 1920 2720 0 0 {name=N114 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 1940 2690 0 0 {name=l473 lab=dn_source_4}
C {lab_pin.sym} 1900 2720 0 0 {name=l474 lab=dn_gate}
C {lab_pin.sym} 1940 2750 0 0 {name=l475 lab=dn_source_3}
C {lab_pin.sym} 1940 2720 0 0 {name=l476 lab=vss}
C {sym/nfet.sym} 2240 2720 0 0 {name=N115 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 2260 2690 0 0 {name=l477 lab=dn_source_5}
C {lab_pin.sym} 2220 2720 0 0 {name=l478 lab=dn_gate}
C {lab_pin.sym} 2260 2750 0 0 {name=l479 lab=dn_source_4}
C {lab_pin.sym} 2260 2720 0 0 {name=l480 lab=vss}
C {sym/nfet.sym} 2560 2720 0 0 {name=N116 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 2580 2690 0 0 {name=l481 lab=dn_source_6}
C {lab_pin.sym} 2540 2720 0 0 {name=l482 lab=dn_gate}
C {lab_pin.sym} 2580 2750 0 0 {name=l483 lab=dn_source_5}
C {lab_pin.sym} 2580 2720 0 0 {name=l484 lab=vss}
C {sym/nfet.sym} 0 2880 0 0 {name=N117 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 20 2850 0 0 {name=l485 lab=dn_source_7}
C {lab_pin.sym} -20 2880 0 0 {name=l486 lab=dn_gate}
C {lab_pin.sym} 20 2910 0 0 {name=l487 lab=dn_source_6}
C {lab_pin.sym} 20 2880 0 0 {name=l488 lab=vss}
C {sym/nfet.sym} 320 2880 0 0 {name=N118 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 340 2850 0 0 {name=l489 lab=dn_source_8}
C {lab_pin.sym} 300 2880 0 0 {name=l490 lab=dn_gate}
C {lab_pin.sym} 340 2910 0 0 {name=l491 lab=dn_source_7}
C {lab_pin.sym} 340 2880 0 0 {name=l492 lab=vss}
C {sym/nfet.sym} 640 2880 0 0 {name=N119 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 660 2850 0 0 {name=l493 lab=dn_source_9}
C {lab_pin.sym} 620 2880 0 0 {name=l494 lab=dn_gate}
C {lab_pin.sym} 660 2910 0 0 {name=l495 lab=dn_source_8}
C {lab_pin.sym} 660 2880 0 0 {name=l496 lab=vss}
C {sym/nfet.sym} 960 2880 0 0 {name=N120 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 980 2850 0 0 {name=l497 lab=dn_source_10}
C {lab_pin.sym} 940 2880 0 0 {name=l498 lab=dn_gate}
C {lab_pin.sym} 980 2910 0 0 {name=l499 lab=dn_source_9}
C {lab_pin.sym} 980 2880 0 0 {name=l500 lab=vss}
C {sym/nfet.sym} 1280 2880 0 0 {name=N121 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 1300 2850 0 0 {name=l501 lab=dn_source_11}
C {lab_pin.sym} 1260 2880 0 0 {name=l502 lab=dn_gate}
C {lab_pin.sym} 1300 2910 0 0 {name=l503 lab=dn_source_10}
C {lab_pin.sym} 1300 2880 0 0 {name=l504 lab=vss}
C {sym/nfet.sym} 1600 2880 0 0 {name=N122 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 1620 2850 0 0 {name=l505 lab=dn_source_12}
C {lab_pin.sym} 1580 2880 0 0 {name=l506 lab=dn_gate}
C {lab_pin.sym} 1620 2910 0 0 {name=l507 lab=dn_source_11}
C {lab_pin.sym} 1620 2880 0 0 {name=l508 lab=vss}
C {sym/nfet.sym} 1920 2880 0 0 {name=N123 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 1940 2850 0 0 {name=l509 lab=dn_source_13}
C {lab_pin.sym} 1900 2880 0 0 {name=l510 lab=dn_gate}
C {lab_pin.sym} 1940 2910 0 0 {name=l511 lab=dn_source_12}
C {lab_pin.sym} 1940 2880 0 0 {name=l512 lab=vss}
C {sym/nfet.sym} 2240 2880 0 0 {name=N124 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 2260 2850 0 0 {name=l513 lab=dn_source_14}
C {lab_pin.sym} 2220 2880 0 0 {name=l514 lab=dn_gate}
C {lab_pin.sym} 2260 2910 0 0 {name=l515 lab=dn_source_13}
C {lab_pin.sym} 2260 2880 0 0 {name=l516 lab=vss}
C {sym/nfet.sym} 2560 2880 0 0 {name=N125 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 2580 2850 0 0 {name=l517 lab=dn_source_15}
C {lab_pin.sym} 2540 2880 0 0 {name=l518 lab=dn_gate}
C {lab_pin.sym} 2580 2910 0 0 {name=l519 lab=dn_source_14}
C {lab_pin.sym} 2580 2880 0 0 {name=l520 lab=vss}
C {sym/nfet.sym} 0 3040 0 0 {name=N126 model=nmos_slvt l=40n nfin=320}
C {lab_pin.sym} 20 3010 0 0 {name=l521 lab=dn_common}
C {lab_pin.sym} -20 3040 0 0 {name=l522 lab=dn_gate}
C {lab_pin.sym} 20 3070 0 0 {name=l523 lab=dn_source_15}
C {lab_pin.sym} 20 3040 0 0 {name=l524 lab=vss}
C {sym/nfet.sym} 320 3040 0 0 {name=N127 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 340 3010 0 0 {name=l525 lab=vctrl}
C {lab_pin.sym} 300 3040 0 0 {name=l526 lab=dn}
C {lab_pin.sym} 340 3070 0 0 {name=l527 lab=dn_common}
C {lab_pin.sym} 340 3040 0 0 {name=l528 lab=vss}
T {24 fins, as the UP switch} 360 3050 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 3040 0 0 {name=N128 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 660 3010 0 0 {name=l529 lab=dump}
C {lab_pin.sym} 620 3040 0 0 {name=l530 lab=dnb}
C {lab_pin.sym} 660 3070 0 0 {name=l531 lab=dn_common}
C {lab_pin.sym} 660 3040 0 0 {name=l532 lab=vss}
T {matches the vctrl side} 680 3050 0 0 0.2 0.2 {}
T {dump follower, complementary inputs} 0 3280 0 0 0.4 0.4 {}
C {sym/nfet.sym} 0 3360 0 0 {name=N129 model=nmos_rvt l=40n nfin=6}
C {lab_pin.sym} 20 3330 0 0 {name=l533 lab=follow_ntail}
C {lab_pin.sym} -20 3360 0 0 {name=l534 lab=nbias}
C {lab_pin.sym} 20 3390 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 20 3360 0 0 {name=l536 lab=vss}
T {15 uA, three bias units} 40 3370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 3360 0 0 {name=N130 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 340 3330 0 0 {name=l537 lab=follow_nload}
C {lab_pin.sym} 300 3360 0 0 {name=l538 lab=vctrl}
C {lab_pin.sym} 340 3390 0 0 {name=l539 lab=follow_ntail}
C {lab_pin.sym} 340 3360 0 0 {name=l540 lab=vss}
T {slvt pair works down to vctrl = 0.25 V} 360 3370 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 3360 0 0 {name=N131 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 660 3330 0 0 {name=l541 lab=dump}
C {lab_pin.sym} 620 3360 0 0 {name=l542 lab=dump}
C {lab_pin.sym} 660 3390 0 0 {name=l543 lab=follow_ntail}
C {lab_pin.sym} 660 3360 0 0 {name=l544 lab=vss}
C {sym/pfet.sym} 960 3360 0 0 {name=N132 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 980 3330 0 0 {name=l545 lab=follow_nload}
C {lab_pin.sym} 940 3360 0 0 {name=l546 lab=follow_nload}
C {lab_pin.sym} 980 3390 0 0 {name=l547 lab=vdd}
C {lab_pin.sym} 980 3360 0 0 {name=l548 lab=vdd}
T {slvt load leaves drain headroom at vctrl = 0.5 V} 1000 3370 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1280 3360 0 0 {name=N133 model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1300 3330 0 0 {name=l549 lab=dump}
C {lab_pin.sym} 1260 3360 0 0 {name=l550 lab=follow_nload}
C {lab_pin.sym} 1300 3390 0 0 {name=l551 lab=vdd}
C {lab_pin.sym} 1300 3360 0 0 {name=l552 lab=vdd}
C {sym/pfet.sym} 1600 3360 0 0 {name=N134 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 1620 3330 0 0 {name=l553 lab=follow_ptail_1}
C {lab_pin.sym} 1580 3360 0 0 {name=l554 lab=ref_p}
C {lab_pin.sym} 1620 3390 0 0 {name=l555 lab=vdd}
C {lab_pin.sym} 1620 3360 0 0 {name=l556 lab=vdd}
T {15 uA from the reference diode} 1640 3370 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1920 3360 0 0 {name=N135 model=pmos_rvt l=40n nfin=48}
C {lab_pin.sym} 1940 3330 0 0 {name=l557 lab=follow_ptail}
C {lab_pin.sym} 1900 3360 0 0 {name=l558 lab=ref_p}
C {lab_pin.sym} 1940 3390 0 0 {name=l559 lab=follow_ptail_1}
C {lab_pin.sym} 1940 3360 0 0 {name=l560 lab=vdd}
C {sym/pfet.sym} 2240 3360 0 0 {name=N136 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2260 3330 0 0 {name=l561 lab=follow_pload}
C {lab_pin.sym} 2220 3360 0 0 {name=l562 lab=vctrl}
C {lab_pin.sym} 2260 3390 0 0 {name=l563 lab=follow_ptail}
C {lab_pin.sym} 2260 3360 0 0 {name=l564 lab=vdd}
T {slvt pair works up to vctrl = 0.35 V} 2280 3370 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2560 3360 0 0 {name=N137 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2580 3330 0 0 {name=l565 lab=dump}
C {lab_pin.sym} 2540 3360 0 0 {name=l566 lab=dump}
C {lab_pin.sym} 2580 3390 0 0 {name=l567 lab=follow_ptail}
C {lab_pin.sym} 2580 3360 0 0 {name=l568 lab=vdd}
C {sym/nfet.sym} 0 3520 0 0 {name=N138 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 20 3490 0 0 {name=l569 lab=follow_pload}
C {lab_pin.sym} -20 3520 0 0 {name=l570 lab=follow_pload}
C {lab_pin.sym} 20 3550 0 0 {name=l571 lab=vss}
C {lab_pin.sym} 20 3520 0 0 {name=l572 lab=vss}
T {slvt load keeps the input pair out of triode at 0.15 V} 40 3530 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 3520 0 0 {name=N139 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 340 3490 0 0 {name=l573 lab=dump}
C {lab_pin.sym} 300 3520 0 0 {name=l574 lab=follow_pload}
C {lab_pin.sym} 340 3550 0 0 {name=l575 lab=vss}
C {lab_pin.sym} 340 3520 0 0 {name=l576 lab=vss}
C {sym/cap.sym} 640 3520 0 0 {name=C1 value="\{0.5p*cscale\}"}
C {lab_pin.sym} 640 3490 0 0 {name=l577 lab=dump}
C {lab_pin.sym} 640 3550 0 0 {name=l578 lab=vss}
T {holds dump through a 50 ps pulse} 680 3530 0 0 0.2 0.2 {}
