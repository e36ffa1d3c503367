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
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=ref_p_deg}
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
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=scale_fixed_deg}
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
C {lab_pin.sym} 980 190 0 0 {name=l27 lab=scale_icp0_deg}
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
C {lab_pin.sym} 20 350 0 0 {name=l39 lab=scale_icp1_deg}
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
C {lab_pin.sym} 980 350 0 0 {name=l51 lab=scale_icp2_deg}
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
C {lab_pin.sym} 20 510 0 0 {name=l63 lab=scale_icp3_deg}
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
C {lab_pin.sym} 340 670 0 0 {name=l79 lab=scale_n_deg}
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
C {lab_pin.sym} 980 670 0 0 {name=l87 lab=up_copy_deg}
C {lab_pin.sym} 980 640 0 0 {name=l88 lab=vss}
T {DN trim select, (20 + trim) / 36} 0 760 0 0 0.4 0.4 {}
C {sym/nfet.sym} 640 840 0 0 {name=N27 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 660 810 0 0 {name=l105 lab=dn_gate}
C {lab_pin.sym} 620 840 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 660 870 0 0 {name=l107 lab=trim_fixed}
C {lab_pin.sym} 660 840 0 0 {name=l108 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 850 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 840 0 0 {name=N30 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 810 0 0 {name=l117 lab=dn_gate}
C {lab_pin.sym} 1580 840 0 0 {name=l118 lab=trim0}
C {lab_pin.sym} 1620 870 0 0 {name=l119 lab=trim_trim0}
C {lab_pin.sym} 1620 840 0 0 {name=l120 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 850 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 1000 0 0 {name=N33 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 660 970 0 0 {name=l129 lab=dn_gate}
C {lab_pin.sym} 620 1000 0 0 {name=l130 lab=trim1}
C {lab_pin.sym} 660 1030 0 0 {name=l131 lab=trim_trim1}
C {lab_pin.sym} 660 1000 0 0 {name=l132 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 1000 0 0 {name=N36 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1620 970 0 0 {name=l141 lab=dn_gate}
C {lab_pin.sym} 1580 1000 0 0 {name=l142 lab=trim2}
C {lab_pin.sym} 1620 1030 0 0 {name=l143 lab=trim_trim2}
C {lab_pin.sym} 1620 1000 0 0 {name=l144 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 1010 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 1160 0 0 {name=N39 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 660 1130 0 0 {name=l153 lab=dn_gate}
C {lab_pin.sym} 620 1160 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 660 1190 0 0 {name=l155 lab=trim_trim3}
C {lab_pin.sym} 660 1160 0 0 {name=l156 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 680 1170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 1160 0 0 {name=N42 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1620 1130 0 0 {name=l165 lab=dn_gate}
C {lab_pin.sym} 1580 1160 0 0 {name=l166 lab=trim4}
C {lab_pin.sym} 1620 1190 0 0 {name=l167 lab=trim_trim4}
C {lab_pin.sym} 1620 1160 0 0 {name=l168 lab=vss}
T {select switch, slvt for 0.3 V of gate drive} 1640 1170 0 0 0.2 0.2 {}
T {sources and steering} 0 2000 0 0 0.4 0.4 {}
C {sym/pfet.sym} 640 2080 0 0 {name=N47 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 660 2050 0 0 {name=l185 lab=vctrl}
C {lab_pin.sym} 620 2080 0 0 {name=l186 lab=upb}
C {lab_pin.sym} 660 2110 0 0 {name=l187 lab=up_common}
C {lab_pin.sym} 660 2080 0 0 {name=l188 lab=vdd}
T {24 fins: the drop at ss leaves the source its headroom} 680 2090 0 0 0.2 0.2 {}
C {sym/pfet.sym} 960 2080 0 0 {name=N48 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 980 2050 0 0 {name=l189 lab=dump}
C {lab_pin.sym} 940 2080 0 0 {name=l190 lab=up}
C {lab_pin.sym} 980 2110 0 0 {name=l191 lab=up_common}
C {lab_pin.sym} 980 2080 0 0 {name=l192 lab=vdd}
T {matches the vctrl side} 1000 2090 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 2240 0 0 {name=N51 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 660 2210 0 0 {name=l201 lab=vctrl}
C {lab_pin.sym} 620 2240 0 0 {name=l202 lab=dn}
C {lab_pin.sym} 660 2270 0 0 {name=l203 lab=dn_common}
C {lab_pin.sym} 660 2240 0 0 {name=l204 lab=vss}
T {24 fins, as the UP switch} 680 2250 0 0 0.2 0.2 {}
C {sym/nfet.sym} 960 2240 0 0 {name=N52 model=nmos_lvt l=20n nfin=24}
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
C {lab_pin.sym} 20 2770 0 0 {name=l231 lab=follow_ptail_deg}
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
T {mirrors, eight-device stacks with source degeneration} 0 3000 0 0 0.4 0.4 {}
C {sym/pfet.sym} 0 3100 0 0 {name=N64 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 3070 0 0 {name=l255 lab=up_gate}
C {lab_pin.sym} -20 3100 0 0 {name=l256 lab=up_gate}
C {lab_pin.sym} 20 3130 0 0 {name=l257 lab=up_diode_1}
C {lab_pin.sym} 20 3100 0 0 {name=l258 lab=vdd}
T {UP diode, eight in series so the device offsets average} 40 3110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 3100 0 0 {name=N65 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 340 3070 0 0 {name=l259 lab=up_diode_1}
C {lab_pin.sym} 300 3100 0 0 {name=l260 lab=up_gate}
C {lab_pin.sym} 340 3130 0 0 {name=l261 lab=up_diode_2}
C {lab_pin.sym} 340 3100 0 0 {name=l262 lab=vdd}
C {sym/pfet.sym} 640 3100 0 0 {name=N66 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 660 3070 0 0 {name=l263 lab=up_diode_2}
C {lab_pin.sym} 620 3100 0 0 {name=l264 lab=up_gate}
C {lab_pin.sym} 660 3130 0 0 {name=l265 lab=up_diode_3}
C {lab_pin.sym} 660 3100 0 0 {name=l266 lab=vdd}
C {sym/pfet.sym} 960 3100 0 0 {name=N67 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 980 3070 0 0 {name=l267 lab=up_diode_3}
C {lab_pin.sym} 940 3100 0 0 {name=l268 lab=up_gate}
C {lab_pin.sym} 980 3130 0 0 {name=l269 lab=up_diode_4}
C {lab_pin.sym} 980 3100 0 0 {name=l270 lab=vdd}
C {sym/pfet.sym} 1280 3100 0 0 {name=N68 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 1300 3070 0 0 {name=l271 lab=up_diode_4}
C {lab_pin.sym} 1260 3100 0 0 {name=l272 lab=up_gate}
C {lab_pin.sym} 1300 3130 0 0 {name=l273 lab=up_diode_5}
C {lab_pin.sym} 1300 3100 0 0 {name=l274 lab=vdd}
C {sym/pfet.sym} 1600 3100 0 0 {name=N69 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 1620 3070 0 0 {name=l275 lab=up_diode_5}
C {lab_pin.sym} 1580 3100 0 0 {name=l276 lab=up_gate}
C {lab_pin.sym} 1620 3130 0 0 {name=l277 lab=up_diode_6}
C {lab_pin.sym} 1620 3100 0 0 {name=l278 lab=vdd}
C {sym/pfet.sym} 1920 3100 0 0 {name=N70 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 1940 3070 0 0 {name=l279 lab=up_diode_6}
C {lab_pin.sym} 1900 3100 0 0 {name=l280 lab=up_gate}
C {lab_pin.sym} 1940 3130 0 0 {name=l281 lab=up_diode_7}
C {lab_pin.sym} 1940 3100 0 0 {name=l282 lab=vdd}
C {sym/pfet.sym} 2240 3100 0 0 {name=N71 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 2260 3070 0 0 {name=l283 lab=up_diode_7}
C {lab_pin.sym} 2220 3100 0 0 {name=l284 lab=up_gate}
C {lab_pin.sym} 2260 3130 0 0 {name=l285 lab=up_diode_deg}
C {lab_pin.sym} 2260 3100 0 0 {name=l286 lab=vdd}
C {sym/res.sym} 2560 3100 0 0 {name=R1 value="\{6k*rscale\}"}
C {lab_pin.sym} 2560 3070 0 0 {name=l287 lab=up_diode_deg}
C {lab_pin.sym} 2560 3130 0 0 {name=l288 lab=vdd}
T {30 mV at 5 uA} 2600 3110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 3260 0 0 {name=N72 model=pmos_rvt l=40n nfin=640}
C {lab_pin.sym} 20 3230 0 0 {name=l289 lab=up_common}
C {lab_pin.sym} -20 3260 0 0 {name=l290 lab=up_gate}
C {lab_pin.sym} 20 3290 0 0 {name=l291 lab=up_source_1}
C {lab_pin.sym} 20 3260 0 0 {name=l292 lab=vdd}
T {UP source, 10x the diode in fins, same stack} 40 3270 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 3260 0 0 {name=N73 model=pmos_rvt l=40n nfin=640}
C {lab_pin.sym} 340 3230 0 0 {name=l293 lab=up_source_1}
C {lab_pin.sym} 300 3260 0 0 {name=l294 lab=up_gate}
C {lab_pin.sym} 340 3290 0 0 {name=l295 lab=up_source_2}
C {lab_pin.sym} 340 3260 0 0 {name=l296 lab=vdd}
C {sym/pfet.sym} 640 3260 0 0 {name=N74 model=pmos_rvt l=40n nfin=640}
C {lab_pin.sym} 660 3230 0 0 {name=l297 lab=up_source_2}
C {lab_pin.sym} 620 3260 0 0 {name=l298 lab=up_gate}
C {lab_pin.sym} 660 3290 0 0 {name=l299 lab=up_source_3}
C {lab_pin.sym} 660 3260 0 0 {name=l300 lab=vdd}
C {sym/pfet.sym} 960 3260 0 0 {name=N75 model=pmos_rvt l=40n nfin=640}
C {lab_pin.sym} 980 3230 0 0 {name=l301 lab=up_source_3}
C {lab_pin.sym} 940 3260 0 0 {name=l302 lab=up_gate}
C {lab_pin.sym} 980 3290 0 0 {name=l303 lab=up_source_4}
C {lab_pin.sym} 980 3260 0 0 {name=l304 lab=vdd}
C {sym/pfet.sym} 1280 3260 0 0 {name=N76 model=pmos_rvt l=40n nfin=640}
C {lab_pin.sym} 1300 3230 0 0 {name=l305 lab=up_source_4}
C {lab_pin.sym} 1260 3260 0 0 {name=l306 lab=up_gate}
C {lab_pin.sym} 1300 3290 0 0 {name=l307 lab=up_source_5}
C {lab_pin.sym} 1300 3260 0 0 {name=l308 lab=vdd}
C {sym/pfet.sym} 1600 3260 0 0 {name=N77 model=pmos_rvt l=40n nfin=640}
C {lab_pin.sym} 1620 3230 0 0 {name=l309 lab=up_source_5}
C {lab_pin.sym} 1580 3260 0 0 {name=l310 lab=up_gate}
C {lab_pin.sym} 1620 3290 0 0 {name=l311 lab=up_source_6}
C {lab_pin.sym} 1620 3260 0 0 {name=l312 lab=vdd}
C {sym/pfet.sym} 1920 3260 0 0 {name=N78 model=pmos_rvt l=40n nfin=640}
C {lab_pin.sym} 1940 3230 0 0 {name=l313 lab=up_source_6}
C {lab_pin.sym} 1900 3260 0 0 {name=l314 lab=up_gate}
C {lab_pin.sym} 1940 3290 0 0 {name=l315 lab=up_source_7}
C {lab_pin.sym} 1940 3260 0 0 {name=l316 lab=vdd}
C {sym/pfet.sym} 2240 3260 0 0 {name=N79 model=pmos_rvt l=40n nfin=640}
C {lab_pin.sym} 2260 3230 0 0 {name=l317 lab=up_source_7}
C {lab_pin.sym} 2220 3260 0 0 {name=l318 lab=up_gate}
C {lab_pin.sym} 2260 3290 0 0 {name=l319 lab=up_source_deg}
C {lab_pin.sym} 2260 3260 0 0 {name=l320 lab=vdd}
C {sym/res.sym} 2560 3260 0 0 {name=R2 value="\{600*rscale\}"}
C {lab_pin.sym} 2560 3230 0 0 {name=l321 lab=up_source_deg}
C {lab_pin.sym} 2560 3290 0 0 {name=l322 lab=vdd}
T {30 mV at 50 uA, lowers gm/Id} 2600 3270 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 3420 0 0 {name=N80 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 20 3390 0 0 {name=l323 lab=trim_fixed}
C {lab_pin.sym} -20 3420 0 0 {name=l324 lab=up_gate}
C {lab_pin.sym} 20 3450 0 0 {name=l325 lab=trim_fixed_1}
C {lab_pin.sym} 20 3420 0 0 {name=l326 lab=vdd}
T {20 units always on, stacked as the diode} 40 3430 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 3420 0 0 {name=N81 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 340 3390 0 0 {name=l327 lab=trim_fixed_1}
C {lab_pin.sym} 300 3420 0 0 {name=l328 lab=up_gate}
C {lab_pin.sym} 340 3450 0 0 {name=l329 lab=trim_fixed_2}
C {lab_pin.sym} 340 3420 0 0 {name=l330 lab=vdd}
C {sym/pfet.sym} 640 3420 0 0 {name=N82 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 660 3390 0 0 {name=l331 lab=trim_fixed_2}
C {lab_pin.sym} 620 3420 0 0 {name=l332 lab=up_gate}
C {lab_pin.sym} 660 3450 0 0 {name=l333 lab=trim_fixed_3}
C {lab_pin.sym} 660 3420 0 0 {name=l334 lab=vdd}
C {sym/pfet.sym} 960 3420 0 0 {name=N83 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 980 3390 0 0 {name=l335 lab=trim_fixed_3}
C {lab_pin.sym} 940 3420 0 0 {name=l336 lab=up_gate}
C {lab_pin.sym} 980 3450 0 0 {name=l337 lab=trim_fixed_4}
C {lab_pin.sym} 980 3420 0 0 {name=l338 lab=vdd}
C {sym/pfet.sym} 1280 3420 0 0 {name=N84 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 1300 3390 0 0 {name=l339 lab=trim_fixed_4}
C {lab_pin.sym} 1260 3420 0 0 {name=l340 lab=up_gate}
C {lab_pin.sym} 1300 3450 0 0 {name=l341 lab=trim_fixed_5}
C {lab_pin.sym} 1300 3420 0 0 {name=l342 lab=vdd}
C {sym/pfet.sym} 1600 3420 0 0 {name=N85 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 1620 3390 0 0 {name=l343 lab=trim_fixed_5}
C {lab_pin.sym} 1580 3420 0 0 {name=l344 lab=up_gate}
C {lab_pin.sym} 1620 3450 0 0 {name=l345 lab=trim_fixed_6}
C {lab_pin.sym} 1620 3420 0 0 {name=l346 lab=vdd}
C {sym/pfet.sym} 1920 3420 0 0 {name=N86 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 1940 3390 0 0 {name=l347 lab=trim_fixed_6}
C {lab_pin.sym} 1900 3420 0 0 {name=l348 lab=up_gate}
C {lab_pin.sym} 1940 3450 0 0 {name=l349 lab=trim_fixed_7}
C {lab_pin.sym} 1940 3420 0 0 {name=l350 lab=vdd}
C {sym/pfet.sym} 2240 3420 0 0 {name=N87 model=pmos_rvt l=40n nfin=80}
C {lab_pin.sym} 2260 3390 0 0 {name=l351 lab=trim_fixed_7}
C {lab_pin.sym} 2220 3420 0 0 {name=l352 lab=up_gate}
C {lab_pin.sym} 2260 3450 0 0 {name=l353 lab=trim_fixed_deg}
C {lab_pin.sym} 2260 3420 0 0 {name=l354 lab=vdd}
C {sym/res.sym} 2560 3420 0 0 {name=R3 value="\{4.8k*rscale\}"}
C {lab_pin.sym} 2560 3390 0 0 {name=l355 lab=trim_fixed_deg}
C {lab_pin.sym} 2560 3450 0 0 {name=l356 lab=vdd}
T {30 mV at 6.25 uA} 2600 3430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3580 0 0 {name=N88 model=nmos_rvt l=40n nfin=144}
C {lab_pin.sym} 20 3550 0 0 {name=l357 lab=dn_gate}
C {lab_pin.sym} -20 3580 0 0 {name=l358 lab=dn_gate}
C {lab_pin.sym} 20 3610 0 0 {name=l359 lab=dn_diode_1}
C {lab_pin.sym} 20 3580 0 0 {name=l360 lab=vss}
T {DN diode, 36 units at 11.25 uA for trim = 16} 40 3590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 3580 0 0 {name=N89 model=nmos_rvt l=40n nfin=144}
C {lab_pin.sym} 340 3550 0 0 {name=l361 lab=dn_diode_1}
C {lab_pin.sym} 300 3580 0 0 {name=l362 lab=dn_gate}
C {lab_pin.sym} 340 3610 0 0 {name=l363 lab=dn_diode_2}
C {lab_pin.sym} 340 3580 0 0 {name=l364 lab=vss}
C {sym/nfet.sym} 640 3580 0 0 {name=N90 model=nmos_rvt l=40n nfin=144}
C {lab_pin.sym} 660 3550 0 0 {name=l365 lab=dn_diode_2}
C {lab_pin.sym} 620 3580 0 0 {name=l366 lab=dn_gate}
C {lab_pin.sym} 660 3610 0 0 {name=l367 lab=dn_diode_3}
C {lab_pin.sym} 660 3580 0 0 {name=l368 lab=vss}
C {sym/nfet.sym} 960 3580 0 0 {name=N91 model=nmos_rvt l=40n nfin=144}
C {lab_pin.sym} 980 3550 0 0 {name=l369 lab=dn_diode_3}
C {lab_pin.sym} 940 3580 0 0 {name=l370 lab=dn_gate}
C {lab_pin.sym} 980 3610 0 0 {name=l371 lab=dn_diode_4}
C {lab_pin.sym} 980 3580 0 0 {name=l372 lab=vss}
C {sym/nfet.sym} 1280 3580 0 0 {name=N92 model=nmos_rvt l=40n nfin=144}
C {lab_pin.sym} 1300 3550 0 0 {name=l373 lab=dn_diode_4}
C {lab_pin.sym} 1260 3580 0 0 {name=l374 lab=dn_gate}
C {lab_pin.sym} 1300 3610 0 0 {name=l375 lab=dn_diode_5}
C {lab_pin.sym} 1300 3580 0 0 {name=l376 lab=vss}
C {sym/nfet.sym} 1600 3580 0 0 {name=N93 model=nmos_rvt l=40n nfin=144}
C {lab_pin.sym} 1620 3550 0 0 {name=l377 lab=dn_diode_5}
C {lab_pin.sym} 1580 3580 0 0 {name=l378 lab=dn_gate}
C {lab_pin.sym} 1620 3610 0 0 {name=l379 lab=dn_diode_6}
C {lab_pin.sym} 1620 3580 0 0 {name=l380 lab=vss}
C {sym/nfet.sym} 1920 3580 0 0 {name=N94 model=nmos_rvt l=40n nfin=144}
C {lab_pin.sym} 1940 3550 0 0 {name=l381 lab=dn_diode_6}
C {lab_pin.sym} 1900 3580 0 0 {name=l382 lab=dn_gate}
C {lab_pin.sym} 1940 3610 0 0 {name=l383 lab=dn_diode_7}
C {lab_pin.sym} 1940 3580 0 0 {name=l384 lab=vss}
C {sym/nfet.sym} 2240 3580 0 0 {name=N95 model=nmos_rvt l=40n nfin=144}
C {lab_pin.sym} 2260 3550 0 0 {name=l385 lab=dn_diode_7}
C {lab_pin.sym} 2220 3580 0 0 {name=l386 lab=dn_gate}
C {lab_pin.sym} 2260 3610 0 0 {name=l387 lab=dn_diode_deg}
C {lab_pin.sym} 2260 3580 0 0 {name=l388 lab=vss}
C {sym/res.sym} 2560 3580 0 0 {name=R4 value="\{2.67k*rscale\}"}
C {lab_pin.sym} 2560 3550 0 0 {name=l389 lab=dn_diode_deg}
C {lab_pin.sym} 2560 3610 0 0 {name=l390 lab=vss}
T {30 mV at 11.25 uA} 2600 3590 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 3740 0 0 {name=N96 model=nmos_rvt l=40n nfin=640}
C {lab_pin.sym} 20 3710 0 0 {name=l391 lab=dn_common}
C {lab_pin.sym} -20 3740 0 0 {name=l392 lab=dn_gate}
C {lab_pin.sym} 20 3770 0 0 {name=l393 lab=dn_source_1}
C {lab_pin.sym} 20 3740 0 0 {name=l394 lab=vss}
T {DN source, 640/144 of the DN diode, stacked as the UP source} 40 3750 0 0 0.2 0.2 {}
C {sym/nfet.sym} 320 3740 0 0 {name=N97 model=nmos_rvt l=40n nfin=640}
C {lab_pin.sym} 340 3710 0 0 {name=l395 lab=dn_source_1}
C {lab_pin.sym} 300 3740 0 0 {name=l396 lab=dn_gate}
C {lab_pin.sym} 340 3770 0 0 {name=l397 lab=dn_source_2}
C {lab_pin.sym} 340 3740 0 0 {name=l398 lab=vss}
C {sym/nfet.sym} 640 3740 0 0 {name=N98 model=nmos_rvt l=40n nfin=640}
C {lab_pin.sym} 660 3710 0 0 {name=l399 lab=dn_source_2}
C {lab_pin.sym} 620 3740 0 0 {name=l400 lab=dn_gate}
C {lab_pin.sym} 660 3770 0 0 {name=l401 lab=dn_source_3}
C {lab_pin.sym} 660 3740 0 0 {name=l402 lab=vss}
C {sym/nfet.sym} 960 3740 0 0 {name=N99 model=nmos_rvt l=40n nfin=640}
C {lab_pin.sym} 980 3710 0 0 {name=l403 lab=dn_source_3}
C {lab_pin.sym} 940 3740 0 0 {name=l404 lab=dn_gate}
C {lab_pin.sym} 980 3770 0 0 {name=l405 lab=dn_source_4}
C {lab_pin.sym} 980 3740 0 0 {name=l406 lab=vss}
C {sym/nfet.sym} 1280 3740 0 0 {name=N100 model=nmos_rvt l=40n nfin=640}
C {lab_pin.sym} 1300 3710 0 0 {name=l407 lab=dn_source_4}
C {lab_pin.sym} 1260 3740 0 0 {name=l408 lab=dn_gate}
C {lab_pin.sym} 1300 3770 0 0 {name=l409 lab=dn_source_5}
C {lab_pin.sym} 1300 3740 0 0 {name=l410 lab=vss}
C {sym/nfet.sym} 1600 3740 0 0 {name=N101 model=nmos_rvt l=40n nfin=640}
C {lab_pin.sym} 1620 3710 0 0 {name=l411 lab=dn_source_5}
C {lab_pin.sym} 1580 3740 0 0 {name=l412 lab=dn_gate}
C {lab_pin.sym} 1620 3770 0 0 {name=l413 lab=dn_source_6}
C {lab_pin.sym} 1620 3740 0 0 {name=l414 lab=vss}
C {sym/nfet.sym} 1920 3740 0 0 {name=N102 model=nmos_rvt l=40n nfin=640}
C {lab_pin.sym} 1940 3710 0 0 {name=l415 lab=dn_source_6}
C {lab_pin.sym} 1900 3740 0 0 {name=l416 lab=dn_gate}
C {lab_pin.sym} 1940 3770 0 0 {name=l417 lab=dn_source_7}
C {lab_pin.sym} 1940 3740 0 0 {name=l418 lab=vss}
C {sym/nfet.sym} 2240 3740 0 0 {name=N103 model=nmos_rvt l=40n nfin=640}
C {lab_pin.sym} 2260 3710 0 0 {name=l419 lab=dn_source_7}
C {lab_pin.sym} 2220 3740 0 0 {name=l420 lab=dn_gate}
C {lab_pin.sym} 2260 3770 0 0 {name=l421 lab=dn_source_deg}
C {lab_pin.sym} 2260 3740 0 0 {name=l422 lab=vss}
C {sym/res.sym} 2560 3740 0 0 {name=R5 value="\{600*rscale\}"}
C {lab_pin.sym} 2560 3710 0 0 {name=l423 lab=dn_source_deg}
C {lab_pin.sym} 2560 3770 0 0 {name=l424 lab=vss}
T {30 mV at 50 uA, lowers gm/Id} 2600 3750 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 3900 0 0 {name=N104 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 20 3870 0 0 {name=l425 lab=trim_trim0}
C {lab_pin.sym} -20 3900 0 0 {name=l426 lab=up_gate}
C {lab_pin.sym} 20 3930 0 0 {name=l427 lab=trim_leg0_1}
C {lab_pin.sym} 20 3900 0 0 {name=l428 lab=vdd}
T {1 units: trim0 weight, four in series} 40 3910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 3900 0 0 {name=N105 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 340 3870 0 0 {name=l429 lab=trim_leg0_1}
C {lab_pin.sym} 300 3900 0 0 {name=l430 lab=up_gate}
C {lab_pin.sym} 340 3930 0 0 {name=l431 lab=trim_leg0_2}
C {lab_pin.sym} 340 3900 0 0 {name=l432 lab=vdd}
C {sym/pfet.sym} 640 3900 0 0 {name=N106 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 660 3870 0 0 {name=l433 lab=trim_leg0_2}
C {lab_pin.sym} 620 3900 0 0 {name=l434 lab=up_gate}
C {lab_pin.sym} 660 3930 0 0 {name=l435 lab=trim_leg0_3}
C {lab_pin.sym} 660 3900 0 0 {name=l436 lab=vdd}
C {sym/pfet.sym} 960 3900 0 0 {name=N107 model=pmos_rvt l=40n nfin=2}
C {lab_pin.sym} 980 3870 0 0 {name=l437 lab=trim_leg0_3}
C {lab_pin.sym} 940 3900 0 0 {name=l438 lab=up_gate}
C {lab_pin.sym} 980 3930 0 0 {name=l439 lab=trim_leg0_deg}
C {lab_pin.sym} 980 3900 0 0 {name=l440 lab=vdd}
C {sym/res.sym} 1280 3900 0 0 {name=R6 value="\{96k*rscale\}"}
C {lab_pin.sym} 1280 3870 0 0 {name=l441 lab=trim_leg0_deg}
C {lab_pin.sym} 1280 3930 0 0 {name=l442 lab=vdd}
T {30 mV at 0.3125 uA} 1320 3910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 4060 0 0 {name=N108 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 20 4030 0 0 {name=l443 lab=trim_trim1}
C {lab_pin.sym} -20 4060 0 0 {name=l444 lab=up_gate}
C {lab_pin.sym} 20 4090 0 0 {name=l445 lab=trim_leg1_1}
C {lab_pin.sym} 20 4060 0 0 {name=l446 lab=vdd}
T {2 units: trim1 weight, four in series} 40 4070 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 4060 0 0 {name=N109 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 340 4030 0 0 {name=l447 lab=trim_leg1_1}
C {lab_pin.sym} 300 4060 0 0 {name=l448 lab=up_gate}
C {lab_pin.sym} 340 4090 0 0 {name=l449 lab=trim_leg1_2}
C {lab_pin.sym} 340 4060 0 0 {name=l450 lab=vdd}
C {sym/pfet.sym} 640 4060 0 0 {name=N110 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 660 4030 0 0 {name=l451 lab=trim_leg1_2}
C {lab_pin.sym} 620 4060 0 0 {name=l452 lab=up_gate}
C {lab_pin.sym} 660 4090 0 0 {name=l453 lab=trim_leg1_3}
C {lab_pin.sym} 660 4060 0 0 {name=l454 lab=vdd}
C {sym/pfet.sym} 960 4060 0 0 {name=N111 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 980 4030 0 0 {name=l455 lab=trim_leg1_3}
C {lab_pin.sym} 940 4060 0 0 {name=l456 lab=up_gate}
C {lab_pin.sym} 980 4090 0 0 {name=l457 lab=trim_leg1_deg}
C {lab_pin.sym} 980 4060 0 0 {name=l458 lab=vdd}
C {sym/res.sym} 1280 4060 0 0 {name=R7 value="\{48k*rscale\}"}
C {lab_pin.sym} 1280 4030 0 0 {name=l459 lab=trim_leg1_deg}
C {lab_pin.sym} 1280 4090 0 0 {name=l460 lab=vdd}
T {30 mV at 0.625 uA} 1320 4070 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 4220 0 0 {name=N112 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 20 4190 0 0 {name=l461 lab=trim_trim2}
C {lab_pin.sym} -20 4220 0 0 {name=l462 lab=up_gate}
C {lab_pin.sym} 20 4250 0 0 {name=l463 lab=trim_leg2_1}
C {lab_pin.sym} 20 4220 0 0 {name=l464 lab=vdd}
T {4 units: trim2 weight, four in series} 40 4230 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 4220 0 0 {name=N113 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 340 4190 0 0 {name=l465 lab=trim_leg2_1}
C {lab_pin.sym} 300 4220 0 0 {name=l466 lab=up_gate}
C {lab_pin.sym} 340 4250 0 0 {name=l467 lab=trim_leg2_2}
C {lab_pin.sym} 340 4220 0 0 {name=l468 lab=vdd}
C {sym/pfet.sym} 640 4220 0 0 {name=N114 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 660 4190 0 0 {name=l469 lab=trim_leg2_2}
C {lab_pin.sym} 620 4220 0 0 {name=l470 lab=up_gate}
C {lab_pin.sym} 660 4250 0 0 {name=l471 lab=trim_leg2_3}
C {lab_pin.sym} 660 4220 0 0 {name=l472 lab=vdd}
C {sym/pfet.sym} 960 4220 0 0 {name=N115 model=pmos_rvt l=40n nfin=8}
C {lab_pin.sym} 980 4190 0 0 {name=l473 lab=trim_leg2_3}
C {lab_pin.sym} 940 4220 0 0 {name=l474 lab=up_gate}
C {lab_pin.sym} 980 4250 0 0 {name=l475 lab=trim_leg2_deg}
C {lab_pin.sym} 980 4220 0 0 {name=l476 lab=vdd}
C {sym/res.sym} 1280 4220 0 0 {name=R8 value="\{24k*rscale\}"}
C {lab_pin.sym} 1280 4190 0 0 {name=l477 lab=trim_leg2_deg}
C {lab_pin.sym} 1280 4250 0 0 {name=l478 lab=vdd}
T {30 mV at 1.25 uA} 1320 4230 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 4380 0 0 {name=N116 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 20 4350 0 0 {name=l479 lab=trim_trim3}
C {lab_pin.sym} -20 4380 0 0 {name=l480 lab=up_gate}
C {lab_pin.sym} 20 4410 0 0 {name=l481 lab=trim_leg3_1}
C {lab_pin.sym} 20 4380 0 0 {name=l482 lab=vdd}
T {8 units: trim3 weight, four in series} 40 4390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 4380 0 0 {name=N117 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 340 4350 0 0 {name=l483 lab=trim_leg3_1}
C {lab_pin.sym} 300 4380 0 0 {name=l484 lab=up_gate}
C {lab_pin.sym} 340 4410 0 0 {name=l485 lab=trim_leg3_2}
C {lab_pin.sym} 340 4380 0 0 {name=l486 lab=vdd}
C {sym/pfet.sym} 640 4380 0 0 {name=N118 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 660 4350 0 0 {name=l487 lab=trim_leg3_2}
C {lab_pin.sym} 620 4380 0 0 {name=l488 lab=up_gate}
C {lab_pin.sym} 660 4410 0 0 {name=l489 lab=trim_leg3_3}
C {lab_pin.sym} 660 4380 0 0 {name=l490 lab=vdd}
C {sym/pfet.sym} 960 4380 0 0 {name=N119 model=pmos_rvt l=40n nfin=16}
C {lab_pin.sym} 980 4350 0 0 {name=l491 lab=trim_leg3_3}
C {lab_pin.sym} 940 4380 0 0 {name=l492 lab=up_gate}
C {lab_pin.sym} 980 4410 0 0 {name=l493 lab=trim_leg3_deg}
C {lab_pin.sym} 980 4380 0 0 {name=l494 lab=vdd}
C {sym/res.sym} 1280 4380 0 0 {name=R9 value="\{12k*rscale\}"}
C {lab_pin.sym} 1280 4350 0 0 {name=l495 lab=trim_leg3_deg}
C {lab_pin.sym} 1280 4410 0 0 {name=l496 lab=vdd}
T {30 mV at 2.5 uA} 1320 4390 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 4540 0 0 {name=N120 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 20 4510 0 0 {name=l497 lab=trim_trim4}
C {lab_pin.sym} -20 4540 0 0 {name=l498 lab=up_gate}
C {lab_pin.sym} 20 4570 0 0 {name=l499 lab=trim_leg4_1}
C {lab_pin.sym} 20 4540 0 0 {name=l500 lab=vdd}
T {16 units: trim4 weight, four in series} 40 4550 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 4540 0 0 {name=N121 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 340 4510 0 0 {name=l501 lab=trim_leg4_1}
C {lab_pin.sym} 300 4540 0 0 {name=l502 lab=up_gate}
C {lab_pin.sym} 340 4570 0 0 {name=l503 lab=trim_leg4_2}
C {lab_pin.sym} 340 4540 0 0 {name=l504 lab=vdd}
C {sym/pfet.sym} 640 4540 0 0 {name=N122 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 660 4510 0 0 {name=l505 lab=trim_leg4_2}
C {lab_pin.sym} 620 4540 0 0 {name=l506 lab=up_gate}
C {lab_pin.sym} 660 4570 0 0 {name=l507 lab=trim_leg4_3}
C {lab_pin.sym} 660 4540 0 0 {name=l508 lab=vdd}
C {sym/pfet.sym} 960 4540 0 0 {name=N123 model=pmos_rvt l=40n nfin=32}
C {lab_pin.sym} 980 4510 0 0 {name=l509 lab=trim_leg4_3}
C {lab_pin.sym} 940 4540 0 0 {name=l510 lab=up_gate}
C {lab_pin.sym} 980 4570 0 0 {name=l511 lab=trim_leg4_deg}
C {lab_pin.sym} 980 4540 0 0 {name=l512 lab=vdd}
C {sym/res.sym} 1280 4540 0 0 {name=R10 value="\{6k*rscale\}"}
C {lab_pin.sym} 1280 4510 0 0 {name=l513 lab=trim_leg4_deg}
C {lab_pin.sym} 1280 4570 0 0 {name=l514 lab=vdd}
T {30 mV at 5 uA} 1320 4550 0 0 0.2 0.2 {}
C {sym/res.sym} 420 90 0 0 {name=R11 value="\{12k*rscale\}"}
C {lab_pin.sym} 420 60 0 0 {name=l515 lab=ref_p_deg}
C {lab_pin.sym} 420 120 0 0 {name=l516 lab=vdd}
T {60 mV at 5 uA, as its legs} 460 100 0 0 0.2 0.2 {}
C {sym/res.sym} 100 250 0 0 {name=R12 value="\{22k*rscale\}"}
C {lab_pin.sym} 100 220 0 0 {name=l517 lab=scale_fixed_deg}
C {lab_pin.sym} 100 280 0 0 {name=l518 lab=vdd}
T {56 mV at 2.5 uA, sets 50 uA at icp = 8} 140 260 0 0 0.2 0.2 {}
C {sym/res.sym} 1060 250 0 0 {name=R13 value="\{176k*rscale\}"}
C {lab_pin.sym} 1060 220 0 0 {name=l519 lab=scale_icp0_deg}
C {lab_pin.sym} 1060 280 0 0 {name=l520 lab=vdd}
T {as the fixed leg, per unit} 1100 260 0 0 0.2 0.2 {}
C {sym/res.sym} 100 410 0 0 {name=R14 value="\{88k*rscale\}"}
C {lab_pin.sym} 100 380 0 0 {name=l521 lab=scale_icp1_deg}
C {lab_pin.sym} 100 440 0 0 {name=l522 lab=vdd}
T {as the fixed leg, per unit} 140 420 0 0 0.2 0.2 {}
C {sym/res.sym} 1060 410 0 0 {name=R15 value="\{44k*rscale\}"}
C {lab_pin.sym} 1060 380 0 0 {name=l523 lab=scale_icp2_deg}
C {lab_pin.sym} 1060 440 0 0 {name=l524 lab=vdd}
T {as the fixed leg, per unit} 1100 420 0 0 0.2 0.2 {}
C {sym/res.sym} 100 570 0 0 {name=R16 value="\{22k*rscale\}"}
C {lab_pin.sym} 100 540 0 0 {name=l525 lab=scale_icp3_deg}
C {lab_pin.sym} 100 600 0 0 {name=l526 lab=vdd}
T {as the fixed leg, per unit} 140 580 0 0 0.2 0.2 {}
C {sym/res.sym} 420 730 0 0 {name=R17 value="\{12k*rscale\}"}
C {lab_pin.sym} 420 700 0 0 {name=l527 lab=scale_n_deg}
C {lab_pin.sym} 420 760 0 0 {name=l528 lab=vss}
T {60 mV at 5 uA} 460 740 0 0 0.2 0.2 {}
C {sym/res.sym} 1060 730 0 0 {name=R18 value="\{12k*rscale\}"}
C {lab_pin.sym} 1060 700 0 0 {name=l529 lab=up_copy_deg}
C {lab_pin.sym} 1060 760 0 0 {name=l530 lab=vss}
T {as the scale diode} 1100 740 0 0 0.2 0.2 {}
C {sym/res.sym} 100 2830 0 0 {name=R19 value="\{4k*rscale\}"}
C {lab_pin.sym} 100 2800 0 0 {name=l531 lab=follow_ptail_deg}
C {lab_pin.sym} 100 2860 0 0 {name=l532 lab=vdd}
T {60 mV at 15 uA, as the reference diode} 140 2840 0 0 0.2 0.2 {}
