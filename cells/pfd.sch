v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 80 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 120 0 0 {name=p3 lab=refd}
C {ipin.sym} 40 160 0 0 {name=p4 lab=div}
C {opin.sym} 40 200 0 0 {name=p5 lab=up}
C {opin.sym} 40 240 0 0 {name=p6 lab=upb}
C {opin.sym} 40 280 0 0 {name=p7 lab=dn}
C {opin.sym} 40 320 0 0 {name=p8 lab=dnb}
C {opin.sym} 40 360 0 0 {name=p9 lab=sense}
C {opin.sym} 40 400 0 0 {name=p10 lab=wide}
C {ipin.sym} 40 440 0 0 {name=p11 lab=wide_clear}
C {ipin.sym} 40 480 0 0 {name=p12 lab=pre0}
C {ipin.sym} 40 520 0 0 {name=p13 lab=pre1}
T {ref edge flip-flop} 360 -80 0 0 0.4 0.4 {}
C {sym/pfet.sym} 400 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=ref_pmid}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
T {2 fins, arms x while the clock is low} 490 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 160 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 130 0 1 {name=l5 lab=ref_x}
C {lab_pin.sym} 380 160 0 0 {name=l6 lab=refd}
C {lab_pin.sym} 420 190 0 1 {name=l7 lab=ref_pmid}
C {lab_pin.sym} 420 160 0 1 {name=l8 lab=vdd}
T {2 fins, arms x while the clock is low} 490 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 320 0 0 {name=N3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 420 290 0 1 {name=l9 lab=ref_x}
C {lab_pin.sym} 380 320 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 420 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 320 0 1 {name=l12 lab=vss}
T {3 fins, beats the keeper in reset} 490 300 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 480 0 0 {name=N4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 450 0 1 {name=l13 lab=ref_xb}
C {lab_pin.sym} 380 480 0 0 {name=l14 lab=ref_x}
C {lab_pin.sym} 420 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l16 lab=vss}
T {1 fin, senses x for its keepers} 490 460 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 640 0 0 {name=N5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 610 0 1 {name=l17 lab=ref_xb}
C {lab_pin.sym} 380 640 0 0 {name=l18 lab=ref_x}
C {lab_pin.sym} 420 670 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 640 0 1 {name=l20 lab=vdd}
T {1 fin, senses x for its keepers} 490 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 800 0 0 {name=N6 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 420 770 0 1 {name=l21 lab=ref_x}
C {lab_pin.sym} 380 800 0 0 {name=l22 lab=ref_xb}
C {lab_pin.sym} 420 830 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l24 lab=vdd}
T {weak keeper, holds x armed} 490 780 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 960 0 0 {name=N7 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 420 930 0 1 {name=l25 lab=ref_x}
C {lab_pin.sym} 380 960 0 0 {name=l26 lab=ref_xb}
C {lab_pin.sym} 420 990 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 960 0 1 {name=l28 lab=vss}
T {weak keeper, holds x cleared while the clock stays high} 490 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1120 0 0 {name=N8 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1090 0 1 {name=l29 lab=ref_y}
C {lab_pin.sym} 380 1120 0 0 {name=l30 lab=ref_x}
C {lab_pin.sym} 420 1150 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 1120 0 1 {name=l32 lab=vdd}
T {2 fins, clears the state in reset} 490 1100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 1280 0 0 {name=N9 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 420 1250 0 1 {name=l33 lab=ref_y}
C {lab_pin.sym} 380 1280 0 0 {name=l34 lab=refd}
C {lab_pin.sym} 420 1310 0 1 {name=l35 lab=ref_nmid}
C {lab_pin.sym} 420 1280 0 1 {name=l36 lab=vss}
T {3 fins, fast set on the clock edge} 490 1260 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 1440 0 0 {name=N10 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 420 1410 0 1 {name=l37 lab=ref_nmid}
C {lab_pin.sym} 380 1440 0 0 {name=l38 lab=ref_x}
C {lab_pin.sym} 420 1470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 1440 0 1 {name=l40 lab=vss}
T {3 fins, fast set on the clock edge} 490 1420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1600 0 0 {name=N11 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 420 1570 0 1 {name=l41 lab=ref_y}
C {lab_pin.sym} 380 1600 0 0 {name=l42 lab=ref_q}
C {lab_pin.sym} 420 1630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 420 1600 0 1 {name=l44 lab=vdd}
T {weak keeper, holds the state clear} 490 1580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 1760 0 0 {name=N12 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 420 1730 0 1 {name=l45 lab=ref_y}
C {lab_pin.sym} 380 1760 0 0 {name=l46 lab=ref_q}
C {lab_pin.sym} 420 1790 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 1760 0 1 {name=l48 lab=vss}
T {weak keeper, holds the state set after the clock falls} 490 1740 0 0 0.2 0.2 {}
T {ref outputs} 760 -80 0 0 0.4 0.4 {}
C {sym/nfet.sym} 800 0 0 0 {name=N13 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l49 lab=ref_q}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=ref_y}
C {lab_pin.sym} 820 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l52 lab=vss}
T {state for reset and wide} 890 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 160 0 0 {name=N14 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 130 0 1 {name=l53 lab=ref_q}
C {lab_pin.sym} 780 160 0 0 {name=l54 lab=ref_y}
C {lab_pin.sym} 820 190 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 160 0 1 {name=l56 lab=vdd}
T {state for reset and wide} 890 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 320 0 0 {name=N15 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 290 0 1 {name=l57 lab=ref_qb}
C {lab_pin.sym} 780 320 0 0 {name=l58 lab=ref_y}
C {lab_pin.sym} 820 350 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l60 lab=vss}
T {matches the pass gate delay} 890 300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 480 0 0 {name=N16 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 450 0 1 {name=l61 lab=ref_qb}
C {lab_pin.sym} 780 480 0 0 {name=l62 lab=ref_y}
C {lab_pin.sym} 820 510 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 820 480 0 1 {name=l64 lab=vdd}
T {matches the pass gate delay} 890 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 640 0 0 {name=N17 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 610 0 1 {name=l65 lab=ref_yd}
C {lab_pin.sym} 780 640 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 820 670 0 1 {name=l67 lab=ref_y}
C {lab_pin.sym} 820 640 0 1 {name=l68 lab=vss}
T {pass gate, stands in for an inverter delay} 890 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 800 0 0 {name=N18 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 770 0 1 {name=l69 lab=ref_yd}
C {lab_pin.sym} 780 800 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 820 830 0 1 {name=l71 lab=ref_y}
C {lab_pin.sym} 820 800 0 1 {name=l72 lab=vdd}
T {pass gate, stands in for an inverter delay} 890 780 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 960 0 0 {name=N19 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 930 0 1 {name=l73 lab=up}
C {lab_pin.sym} 780 960 0 0 {name=l74 lab=ref_yd}
C {lab_pin.sym} 820 990 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 960 0 1 {name=l76 lab=vss}
T {drives 8 fins of pump switch} 890 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1120 0 0 {name=N20 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 820 1090 0 1 {name=l77 lab=up}
C {lab_pin.sym} 780 1120 0 0 {name=l78 lab=ref_yd}
C {lab_pin.sym} 820 1150 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 820 1120 0 1 {name=l80 lab=vdd}
T {drives 8 fins of pump switch} 890 1100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 1280 0 0 {name=N21 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 1250 0 1 {name=l81 lab=upb}
C {lab_pin.sym} 780 1280 0 0 {name=l82 lab=ref_qb}
C {lab_pin.sym} 820 1310 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 1280 0 1 {name=l84 lab=vss}
T {drives 8 fins of pump switch} 890 1260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1440 0 0 {name=N22 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 820 1410 0 1 {name=l85 lab=upb}
C {lab_pin.sym} 780 1440 0 0 {name=l86 lab=ref_qb}
C {lab_pin.sym} 820 1470 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 820 1440 0 1 {name=l88 lab=vdd}
T {drives 8 fins of pump switch} 890 1420 0 0 0.2 0.2 {}
T {div edge flip-flop} 1160 -80 0 0 0.4 0.4 {}
C {sym/pfet.sym} 1200 0 0 0 {name=N23 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l89 lab=div_pmid}
C {lab_pin.sym} 1180 0 0 0 {name=l90 lab=rst}
C {lab_pin.sym} 1220 30 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l92 lab=vdd}
T {2 fins, arms x while the clock is low} 1290 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 160 0 0 {name=N24 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 130 0 1 {name=l93 lab=div_x}
C {lab_pin.sym} 1180 160 0 0 {name=l94 lab=div}
C {lab_pin.sym} 1220 190 0 1 {name=l95 lab=div_pmid}
C {lab_pin.sym} 1220 160 0 1 {name=l96 lab=vdd}
T {2 fins, arms x while the clock is low} 1290 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 320 0 0 {name=N25 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 290 0 1 {name=l97 lab=div_x}
C {lab_pin.sym} 1180 320 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 1220 350 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 320 0 1 {name=l100 lab=vss}
T {3 fins, beats the keeper in reset} 1290 300 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 480 0 0 {name=N26 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 450 0 1 {name=l101 lab=div_xb}
C {lab_pin.sym} 1180 480 0 0 {name=l102 lab=div_x}
C {lab_pin.sym} 1220 510 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=l104 lab=vss}
T {1 fin, senses x for its keepers} 1290 460 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 640 0 0 {name=N27 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 610 0 1 {name=l105 lab=div_xb}
C {lab_pin.sym} 1180 640 0 0 {name=l106 lab=div_x}
C {lab_pin.sym} 1220 670 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 640 0 1 {name=l108 lab=vdd}
T {1 fin, senses x for its keepers} 1290 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 800 0 0 {name=N28 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=div_x}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=div_xb}
C {lab_pin.sym} 1220 830 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=vdd}
T {weak keeper, holds x armed} 1290 780 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 960 0 0 {name=N29 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1220 930 0 1 {name=l113 lab=div_x}
C {lab_pin.sym} 1180 960 0 0 {name=l114 lab=div_xb}
C {lab_pin.sym} 1220 990 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 960 0 1 {name=l116 lab=vss}
T {weak keeper, holds x cleared while the clock stays high} 1290 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1120 0 0 {name=N30 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1090 0 1 {name=l117 lab=div_y}
C {lab_pin.sym} 1180 1120 0 0 {name=l118 lab=div_x}
C {lab_pin.sym} 1220 1150 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1220 1120 0 1 {name=l120 lab=vdd}
T {2 fins, clears the state in reset} 1290 1100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1280 0 0 {name=N31 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 1250 0 1 {name=l121 lab=div_y}
C {lab_pin.sym} 1180 1280 0 0 {name=l122 lab=div}
C {lab_pin.sym} 1220 1310 0 1 {name=l123 lab=div_nmid}
C {lab_pin.sym} 1220 1280 0 1 {name=l124 lab=vss}
T {3 fins, fast set on the clock edge} 1290 1260 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1440 0 0 {name=N32 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 1410 0 1 {name=l125 lab=div_nmid}
C {lab_pin.sym} 1180 1440 0 0 {name=l126 lab=div_x}
C {lab_pin.sym} 1220 1470 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 1440 0 1 {name=l128 lab=vss}
T {3 fins, fast set on the clock edge} 1290 1420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1600 0 0 {name=N33 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1220 1570 0 1 {name=l129 lab=div_y}
C {lab_pin.sym} 1180 1600 0 0 {name=l130 lab=div_q}
C {lab_pin.sym} 1220 1630 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 1600 0 1 {name=l132 lab=vdd}
T {weak keeper, holds the state clear} 1290 1580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1760 0 0 {name=N34 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1220 1730 0 1 {name=l133 lab=div_y}
C {lab_pin.sym} 1180 1760 0 0 {name=l134 lab=div_q}
C {lab_pin.sym} 1220 1790 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1760 0 1 {name=l136 lab=vss}
T {weak keeper, holds the state set after the clock falls} 1290 1740 0 0 0.2 0.2 {}
T {div outputs} 1560 -80 0 0 0.4 0.4 {}
C {sym/nfet.sym} 1600 0 0 0 {name=N35 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 1 {name=l137 lab=div_q}
C {lab_pin.sym} 1580 0 0 0 {name=l138 lab=div_y}
C {lab_pin.sym} 1620 30 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l140 lab=vss}
T {state for reset and wide} 1690 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 160 0 0 {name=N36 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 130 0 1 {name=l141 lab=div_q}
C {lab_pin.sym} 1580 160 0 0 {name=l142 lab=div_y}
C {lab_pin.sym} 1620 190 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1620 160 0 1 {name=l144 lab=vdd}
T {state for reset and wide} 1690 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 320 0 0 {name=N37 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 290 0 1 {name=l145 lab=div_qb}
C {lab_pin.sym} 1580 320 0 0 {name=l146 lab=div_y}
C {lab_pin.sym} 1620 350 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1620 320 0 1 {name=l148 lab=vss}
T {matches the pass gate delay} 1690 300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 480 0 0 {name=N38 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 450 0 1 {name=l149 lab=div_qb}
C {lab_pin.sym} 1580 480 0 0 {name=l150 lab=div_y}
C {lab_pin.sym} 1620 510 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1620 480 0 1 {name=l152 lab=vdd}
T {matches the pass gate delay} 1690 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 640 0 0 {name=N39 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 610 0 1 {name=l153 lab=div_yd}
C {lab_pin.sym} 1580 640 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1620 670 0 1 {name=l155 lab=div_y}
C {lab_pin.sym} 1620 640 0 1 {name=l156 lab=vss}
T {pass gate, stands in for an inverter delay} 1690 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 800 0 0 {name=N40 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 770 0 1 {name=l157 lab=div_yd}
C {lab_pin.sym} 1580 800 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1620 830 0 1 {name=l159 lab=div_y}
C {lab_pin.sym} 1620 800 0 1 {name=l160 lab=vdd}
T {pass gate, stands in for an inverter delay} 1690 780 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 960 0 0 {name=N41 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1620 930 0 1 {name=l161 lab=dn}
C {lab_pin.sym} 1580 960 0 0 {name=l162 lab=div_yd}
C {lab_pin.sym} 1620 990 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1620 960 0 1 {name=l164 lab=vss}
T {drives 8 fins of pump switch} 1690 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1120 0 0 {name=N42 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1620 1090 0 1 {name=l165 lab=dn}
C {lab_pin.sym} 1580 1120 0 0 {name=l166 lab=div_yd}
C {lab_pin.sym} 1620 1150 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1620 1120 0 1 {name=l168 lab=vdd}
T {drives 8 fins of pump switch} 1690 1100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 1280 0 0 {name=N43 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1620 1250 0 1 {name=l169 lab=dnb}
C {lab_pin.sym} 1580 1280 0 0 {name=l170 lab=div_qb}
C {lab_pin.sym} 1620 1310 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1620 1280 0 1 {name=l172 lab=vss}
T {drives 8 fins of pump switch} 1690 1260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1440 0 0 {name=N44 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1620 1410 0 1 {name=l173 lab=dnb}
C {lab_pin.sym} 1580 1440 0 0 {name=l174 lab=div_qb}
C {lab_pin.sym} 1620 1470 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1620 1440 0 1 {name=l176 lab=vdd}
T {drives 8 fins of pump switch} 1690 1420 0 0 0.2 0.2 {}
T {reset with delay} 1960 -80 0 0 0.4 0.4 {}
C {sym/pfet.sym} 2000 0 0 0 {name=N45 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 1 {name=l177 lab=rst_n}
C {lab_pin.sym} 1980 0 0 0 {name=l178 lab=ref_q}
C {lab_pin.sym} 2020 30 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l180 lab=vdd}
T {both states set} 2090 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 160 0 0 {name=N46 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 130 0 1 {name=l181 lab=rst_n}
C {lab_pin.sym} 1980 160 0 0 {name=l182 lab=div_q}
C {lab_pin.sym} 2020 190 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2020 160 0 1 {name=l184 lab=vdd}
T {both states set} 2090 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 320 0 0 {name=N47 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 290 0 1 {name=l185 lab=rst_n}
C {lab_pin.sym} 1980 320 0 0 {name=l186 lab=ref_q}
C {lab_pin.sym} 2020 350 0 1 {name=l187 lab=rst_mid}
C {lab_pin.sym} 2020 320 0 1 {name=l188 lab=vss}
T {both states set} 2090 300 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 480 0 0 {name=N48 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 450 0 1 {name=l189 lab=rst_mid}
C {lab_pin.sym} 1980 480 0 0 {name=l190 lab=div_q}
C {lab_pin.sym} 2020 510 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2020 480 0 1 {name=l192 lab=vss}
T {both states set} 2090 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 640 0 0 {name=N49 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2020 610 0 1 {name=l193 lab=rst_d1}
C {lab_pin.sym} 1980 640 0 0 {name=l194 lab=rst_n}
C {lab_pin.sym} 2020 670 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2020 640 0 1 {name=l196 lab=vss}
T {long channel for reset delay} 2090 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 800 0 0 {name=N50 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2020 770 0 1 {name=l197 lab=rst_d1}
C {lab_pin.sym} 1980 800 0 0 {name=l198 lab=rst_n}
C {lab_pin.sym} 2020 830 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2020 800 0 1 {name=l200 lab=vdd}
T {long channel for reset delay} 2090 780 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 960 0 0 {name=N51 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2020 930 0 1 {name=l201 lab=rst_d2}
C {lab_pin.sym} 1980 960 0 0 {name=l202 lab=rst_d1}
C {lab_pin.sym} 2020 990 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2020 960 0 1 {name=l204 lab=vss}
T {long channel for reset delay} 2090 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 1120 0 0 {name=N52 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2020 1090 0 1 {name=l205 lab=rst_d2}
C {lab_pin.sym} 1980 1120 0 0 {name=l206 lab=rst_d1}
C {lab_pin.sym} 2020 1150 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2020 1120 0 1 {name=l208 lab=vdd}
T {long channel for reset delay} 2090 1100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 1280 0 0 {name=N53 model=nmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2020 1250 0 1 {name=l209 lab=rst_d3}
C {lab_pin.sym} 1980 1280 0 0 {name=l210 lab=rst_d2}
C {lab_pin.sym} 2020 1310 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2020 1280 0 1 {name=l212 lab=vss}
T {long channel for reset delay} 2090 1260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 1440 0 0 {name=N54 model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 2020 1410 0 1 {name=l213 lab=rst_d3}
C {lab_pin.sym} 1980 1440 0 0 {name=l214 lab=rst_d2}
C {lab_pin.sym} 2020 1470 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2020 1440 0 1 {name=l216 lab=vdd}
T {long channel for reset delay} 2090 1420 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 1600 0 0 {name=N55 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 1570 0 1 {name=l217 lab=rst_d4}
C {lab_pin.sym} 1980 1600 0 0 {name=l218 lab=rst_d3}
C {lab_pin.sym} 2020 1630 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2020 1600 0 1 {name=l220 lab=vss}
T {two fins, sharpens the edge} 2090 1580 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 1760 0 0 {name=N56 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2020 1730 0 1 {name=l221 lab=rst_d4}
C {lab_pin.sym} 1980 1760 0 0 {name=l222 lab=rst_d3}
C {lab_pin.sym} 2020 1790 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2020 1760 0 1 {name=l224 lab=vdd}
T {two fins, sharpens the edge} 2090 1740 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 1920 0 0 {name=N57 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 1890 0 1 {name=l225 lab=rst}
C {lab_pin.sym} 1980 1920 0 0 {name=l226 lab=rst_d4}
C {lab_pin.sym} 2020 1950 0 1 {name=l227 lab=rst_nmid}
C {lab_pin.sym} 2020 1920 0 1 {name=l228 lab=vss}
T {4 fins, two in series keep the overlap within 1 ps of the lone 3-fin device} 2090 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 2080 0 0 {name=N58 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 2050 0 1 {name=l229 lab=rst}
C {lab_pin.sym} 1980 2080 0 0 {name=l230 lab=rst_d4}
C {lab_pin.sym} 2020 2110 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2020 2080 0 1 {name=l232 lab=vdd}
T {drives both reset inputs} 2090 2060 0 0 0.2 0.2 {}
T {sense flip-flop} 2360 -80 0 0 0.4 0.4 {}
C {sym/nfet.sym} 2400 0 0 0 {name=N59 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 -30 0 1 {name=l233 lab=sns_ckb}
C {lab_pin.sym} 2380 0 0 0 {name=l234 lab=refd}
C {lab_pin.sym} 2420 30 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l236 lab=vss}
T {local clock complement} 2490 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 160 0 0 {name=N60 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 130 0 1 {name=l237 lab=sns_ckb}
C {lab_pin.sym} 2380 160 0 0 {name=l238 lab=refd}
C {lab_pin.sym} 2420 190 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2420 160 0 1 {name=l240 lab=vdd}
T {local clock complement} 2490 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 320 0 0 {name=N61 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 290 0 1 {name=l241 lab=sns_p1}
C {lab_pin.sym} 2380 320 0 0 {name=l242 lab=div}
C {lab_pin.sym} 2420 350 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2420 320 0 1 {name=l244 lab=vdd}
T {input stage, open while the clock is low} 2490 300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 480 0 0 {name=N62 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 450 0 1 {name=l245 lab=sns_m}
C {lab_pin.sym} 2380 480 0 0 {name=l246 lab=refd}
C {lab_pin.sym} 2420 510 0 1 {name=l247 lab=sns_p1}
C {lab_pin.sym} 2420 480 0 1 {name=l248 lab=vdd}
T {input stage, open while the clock is low} 2490 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 640 0 0 {name=N63 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 610 0 1 {name=l249 lab=sns_m}
C {lab_pin.sym} 2380 640 0 0 {name=l250 lab=sns_ckb}
C {lab_pin.sym} 2420 670 0 1 {name=l251 lab=sns_n1}
C {lab_pin.sym} 2420 640 0 1 {name=l252 lab=vss}
T {input stage, open while the clock is low} 2490 620 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 800 0 0 {name=N64 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 770 0 1 {name=l253 lab=sns_n1}
C {lab_pin.sym} 2380 800 0 0 {name=l254 lab=div}
C {lab_pin.sym} 2420 830 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l256 lab=vss}
T {input stage, open while the clock is low} 2490 780 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 960 0 0 {name=N65 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 930 0 1 {name=l257 lab=sns_mq}
C {lab_pin.sym} 2380 960 0 0 {name=l258 lab=sns_m}
C {lab_pin.sym} 2420 990 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2420 960 0 1 {name=l260 lab=vss}
T {master latch} 2490 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 1120 0 0 {name=N66 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 1090 0 1 {name=l261 lab=sns_mq}
C {lab_pin.sym} 2380 1120 0 0 {name=l262 lab=sns_m}
C {lab_pin.sym} 2420 1150 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 2420 1120 0 1 {name=l264 lab=vdd}
T {master latch} 2490 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 1280 0 0 {name=N67 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 1250 0 1 {name=l265 lab=sns_p2}
C {lab_pin.sym} 2380 1280 0 0 {name=l266 lab=sns_mq}
C {lab_pin.sym} 2420 1310 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 2420 1280 0 1 {name=l268 lab=vdd}
T {weak master feedback} 2490 1260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 1440 0 0 {name=N68 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 1410 0 1 {name=l269 lab=sns_m}
C {lab_pin.sym} 2380 1440 0 0 {name=l270 lab=sns_ckb}
C {lab_pin.sym} 2420 1470 0 1 {name=l271 lab=sns_p2}
C {lab_pin.sym} 2420 1440 0 1 {name=l272 lab=vdd}
T {weak master feedback} 2490 1420 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 1600 0 0 {name=N69 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 1570 0 1 {name=l273 lab=sns_m}
C {lab_pin.sym} 2380 1600 0 0 {name=l274 lab=refd}
C {lab_pin.sym} 2420 1630 0 1 {name=l275 lab=sns_n2}
C {lab_pin.sym} 2420 1600 0 1 {name=l276 lab=vss}
T {weak master feedback} 2490 1580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 1760 0 0 {name=N70 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 1730 0 1 {name=l277 lab=sns_n2}
C {lab_pin.sym} 2380 1760 0 0 {name=l278 lab=sns_mq}
C {lab_pin.sym} 2420 1790 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2420 1760 0 1 {name=l280 lab=vss}
T {weak master feedback} 2490 1740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 1920 0 0 {name=N71 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 1890 0 1 {name=l281 lab=sns_p3}
C {lab_pin.sym} 2380 1920 0 0 {name=l282 lab=sns_mq}
C {lab_pin.sym} 2420 1950 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2420 1920 0 1 {name=l284 lab=vdd}
T {slave input, open while the clock is high} 2490 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 2080 0 0 {name=N72 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 2050 0 1 {name=l285 lab=sns_s}
C {lab_pin.sym} 2380 2080 0 0 {name=l286 lab=sns_ckb}
C {lab_pin.sym} 2420 2110 0 1 {name=l287 lab=sns_p3}
C {lab_pin.sym} 2420 2080 0 1 {name=l288 lab=vdd}
T {slave input, open while the clock is high} 2490 2060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 2240 0 0 {name=N73 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 2210 0 1 {name=l289 lab=sns_s}
C {lab_pin.sym} 2380 2240 0 0 {name=l290 lab=refd}
C {lab_pin.sym} 2420 2270 0 1 {name=l291 lab=sns_n3}
C {lab_pin.sym} 2420 2240 0 1 {name=l292 lab=vss}
T {slave input, open while the clock is high} 2490 2220 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 2400 0 0 {name=N74 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 2370 0 1 {name=l293 lab=sns_n3}
C {lab_pin.sym} 2380 2400 0 0 {name=l294 lab=sns_mq}
C {lab_pin.sym} 2420 2430 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 2420 2400 0 1 {name=l296 lab=vss}
T {slave input, open while the clock is high} 2490 2380 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 2560 0 0 {name=N75 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 2530 0 1 {name=l297 lab=sns_sq}
C {lab_pin.sym} 2380 2560 0 0 {name=l298 lab=sns_s}
C {lab_pin.sym} 2420 2590 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2420 2560 0 1 {name=l300 lab=vss}
T {slave latch} 2490 2540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 2720 0 0 {name=N76 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 2690 0 1 {name=l301 lab=sns_sq}
C {lab_pin.sym} 2380 2720 0 0 {name=l302 lab=sns_s}
C {lab_pin.sym} 2420 2750 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 2420 2720 0 1 {name=l304 lab=vdd}
T {slave latch} 2490 2700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 2880 0 0 {name=N77 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 2850 0 1 {name=l305 lab=sns_p4}
C {lab_pin.sym} 2380 2880 0 0 {name=l306 lab=sns_sq}
C {lab_pin.sym} 2420 2910 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 2420 2880 0 1 {name=l308 lab=vdd}
T {weak slave feedback} 2490 2860 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 3040 0 0 {name=N78 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 3010 0 1 {name=l309 lab=sns_s}
C {lab_pin.sym} 2380 3040 0 0 {name=l310 lab=refd}
C {lab_pin.sym} 2420 3070 0 1 {name=l311 lab=sns_p4}
C {lab_pin.sym} 2420 3040 0 1 {name=l312 lab=vdd}
T {weak slave feedback} 2490 3020 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 3200 0 0 {name=N79 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 3170 0 1 {name=l313 lab=sns_s}
C {lab_pin.sym} 2380 3200 0 0 {name=l314 lab=sns_ckb}
C {lab_pin.sym} 2420 3230 0 1 {name=l315 lab=sns_n4}
C {lab_pin.sym} 2420 3200 0 1 {name=l316 lab=vss}
T {weak slave feedback} 2490 3180 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 3360 0 0 {name=N80 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 3330 0 1 {name=l317 lab=sns_n4}
C {lab_pin.sym} 2380 3360 0 0 {name=l318 lab=sns_sq}
C {lab_pin.sym} 2420 3390 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 2420 3360 0 1 {name=l320 lab=vss}
T {weak slave feedback} 2490 3340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2400 3520 0 0 {name=N81 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 3490 0 1 {name=l321 lab=sense}
C {lab_pin.sym} 2380 3520 0 0 {name=l322 lab=sns_s}
C {lab_pin.sym} 2420 3550 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 2420 3520 0 1 {name=l324 lab=vss}
T {output buffer} 2490 3500 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 3680 0 0 {name=N82 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 3650 0 1 {name=l325 lab=sense}
C {lab_pin.sym} 2380 3680 0 0 {name=l326 lab=sns_s}
C {lab_pin.sym} 2420 3710 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 2420 3680 0 1 {name=l328 lab=vdd}
T {output buffer} 2490 3660 0 0 0.2 0.2 {}
T {dummy flip-flop} 2760 -80 0 0 0.4 0.4 {}
C {sym/nfet.sym} 2800 0 0 0 {name=N83 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 -30 0 1 {name=l329 lab=dum_ckb}
C {lab_pin.sym} 2780 0 0 0 {name=l330 lab=div}
C {lab_pin.sym} 2820 30 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l332 lab=vss}
T {local clock complement} 2890 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 160 0 0 {name=N84 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 130 0 1 {name=l333 lab=dum_ckb}
C {lab_pin.sym} 2780 160 0 0 {name=l334 lab=div}
C {lab_pin.sym} 2820 190 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 2820 160 0 1 {name=l336 lab=vdd}
T {local clock complement} 2890 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 320 0 0 {name=N85 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 290 0 1 {name=l337 lab=dum_p1}
C {lab_pin.sym} 2780 320 0 0 {name=l338 lab=refd}
C {lab_pin.sym} 2820 350 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 2820 320 0 1 {name=l340 lab=vdd}
T {input stage, open while the clock is low} 2890 300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 480 0 0 {name=N86 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 450 0 1 {name=l341 lab=dum_m}
C {lab_pin.sym} 2780 480 0 0 {name=l342 lab=div}
C {lab_pin.sym} 2820 510 0 1 {name=l343 lab=dum_p1}
C {lab_pin.sym} 2820 480 0 1 {name=l344 lab=vdd}
T {input stage, open while the clock is low} 2890 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 640 0 0 {name=N87 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 610 0 1 {name=l345 lab=dum_m}
C {lab_pin.sym} 2780 640 0 0 {name=l346 lab=dum_ckb}
C {lab_pin.sym} 2820 670 0 1 {name=l347 lab=dum_n1}
C {lab_pin.sym} 2820 640 0 1 {name=l348 lab=vss}
T {input stage, open while the clock is low} 2890 620 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 800 0 0 {name=N88 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 770 0 1 {name=l349 lab=dum_n1}
C {lab_pin.sym} 2780 800 0 0 {name=l350 lab=refd}
C {lab_pin.sym} 2820 830 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=l352 lab=vss}
T {input stage, open while the clock is low} 2890 780 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 960 0 0 {name=N89 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 930 0 1 {name=l353 lab=dum_mq}
C {lab_pin.sym} 2780 960 0 0 {name=l354 lab=dum_m}
C {lab_pin.sym} 2820 990 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 2820 960 0 1 {name=l356 lab=vss}
T {master latch} 2890 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 1120 0 0 {name=N90 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 1090 0 1 {name=l357 lab=dum_mq}
C {lab_pin.sym} 2780 1120 0 0 {name=l358 lab=dum_m}
C {lab_pin.sym} 2820 1150 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 2820 1120 0 1 {name=l360 lab=vdd}
T {master latch} 2890 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 1280 0 0 {name=N91 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 1250 0 1 {name=l361 lab=dum_p2}
C {lab_pin.sym} 2780 1280 0 0 {name=l362 lab=dum_mq}
C {lab_pin.sym} 2820 1310 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 2820 1280 0 1 {name=l364 lab=vdd}
T {weak master feedback} 2890 1260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 1440 0 0 {name=N92 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 1410 0 1 {name=l365 lab=dum_m}
C {lab_pin.sym} 2780 1440 0 0 {name=l366 lab=dum_ckb}
C {lab_pin.sym} 2820 1470 0 1 {name=l367 lab=dum_p2}
C {lab_pin.sym} 2820 1440 0 1 {name=l368 lab=vdd}
T {weak master feedback} 2890 1420 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 1600 0 0 {name=N93 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 1570 0 1 {name=l369 lab=dum_m}
C {lab_pin.sym} 2780 1600 0 0 {name=l370 lab=div}
C {lab_pin.sym} 2820 1630 0 1 {name=l371 lab=dum_n2}
C {lab_pin.sym} 2820 1600 0 1 {name=l372 lab=vss}
T {weak master feedback} 2890 1580 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 1760 0 0 {name=N94 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 1730 0 1 {name=l373 lab=dum_n2}
C {lab_pin.sym} 2780 1760 0 0 {name=l374 lab=dum_mq}
C {lab_pin.sym} 2820 1790 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 2820 1760 0 1 {name=l376 lab=vss}
T {weak master feedback} 2890 1740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 1920 0 0 {name=N95 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 1890 0 1 {name=l377 lab=dum_p3}
C {lab_pin.sym} 2780 1920 0 0 {name=l378 lab=dum_mq}
C {lab_pin.sym} 2820 1950 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 2820 1920 0 1 {name=l380 lab=vdd}
T {slave input, open while the clock is high} 2890 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 2080 0 0 {name=N96 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 2050 0 1 {name=l381 lab=dum_s}
C {lab_pin.sym} 2780 2080 0 0 {name=l382 lab=dum_ckb}
C {lab_pin.sym} 2820 2110 0 1 {name=l383 lab=dum_p3}
C {lab_pin.sym} 2820 2080 0 1 {name=l384 lab=vdd}
T {slave input, open while the clock is high} 2890 2060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 2240 0 0 {name=N97 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 2210 0 1 {name=l385 lab=dum_s}
C {lab_pin.sym} 2780 2240 0 0 {name=l386 lab=div}
C {lab_pin.sym} 2820 2270 0 1 {name=l387 lab=dum_n3}
C {lab_pin.sym} 2820 2240 0 1 {name=l388 lab=vss}
T {slave input, open while the clock is high} 2890 2220 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 2400 0 0 {name=N98 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 2370 0 1 {name=l389 lab=dum_n3}
C {lab_pin.sym} 2780 2400 0 0 {name=l390 lab=dum_mq}
C {lab_pin.sym} 2820 2430 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 2820 2400 0 1 {name=l392 lab=vss}
T {slave input, open while the clock is high} 2890 2380 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 2560 0 0 {name=N99 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 2530 0 1 {name=l393 lab=dum_sq}
C {lab_pin.sym} 2780 2560 0 0 {name=l394 lab=dum_s}
C {lab_pin.sym} 2820 2590 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 2820 2560 0 1 {name=l396 lab=vss}
T {slave latch} 2890 2540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 2720 0 0 {name=N100 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 2690 0 1 {name=l397 lab=dum_sq}
C {lab_pin.sym} 2780 2720 0 0 {name=l398 lab=dum_s}
C {lab_pin.sym} 2820 2750 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 2820 2720 0 1 {name=l400 lab=vdd}
T {slave latch} 2890 2700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 2880 0 0 {name=N101 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 2850 0 1 {name=l401 lab=dum_p4}
C {lab_pin.sym} 2780 2880 0 0 {name=l402 lab=dum_sq}
C {lab_pin.sym} 2820 2910 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 2820 2880 0 1 {name=l404 lab=vdd}
T {weak slave feedback} 2890 2860 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 3040 0 0 {name=N102 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 3010 0 1 {name=l405 lab=dum_s}
C {lab_pin.sym} 2780 3040 0 0 {name=l406 lab=div}
C {lab_pin.sym} 2820 3070 0 1 {name=l407 lab=dum_p4}
C {lab_pin.sym} 2820 3040 0 1 {name=l408 lab=vdd}
T {weak slave feedback} 2890 3020 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 3200 0 0 {name=N103 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 3170 0 1 {name=l409 lab=dum_s}
C {lab_pin.sym} 2780 3200 0 0 {name=l410 lab=dum_ckb}
C {lab_pin.sym} 2820 3230 0 1 {name=l411 lab=dum_n4}
C {lab_pin.sym} 2820 3200 0 1 {name=l412 lab=vss}
T {weak slave feedback} 2890 3180 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 3360 0 0 {name=N104 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2820 3330 0 1 {name=l413 lab=dum_n4}
C {lab_pin.sym} 2780 3360 0 0 {name=l414 lab=dum_sq}
C {lab_pin.sym} 2820 3390 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 2820 3360 0 1 {name=l416 lab=vss}
T {weak slave feedback} 2890 3340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2800 3520 0 0 {name=N105 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 3490 0 1 {name=l417 lab=dum_out}
C {lab_pin.sym} 2780 3520 0 0 {name=l418 lab=dum_s}
C {lab_pin.sym} 2820 3550 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 2820 3520 0 1 {name=l420 lab=vss}
T {output buffer} 2890 3500 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2800 3680 0 0 {name=N106 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2820 3650 0 1 {name=l421 lab=dum_out}
C {lab_pin.sym} 2780 3680 0 0 {name=l422 lab=dum_s}
C {lab_pin.sym} 2820 3710 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 2820 3680 0 1 {name=l424 lab=vdd}
T {output buffer} 2890 3660 0 0 0.2 0.2 {}
T {wide detect} 3160 -80 0 0 0.4 0.4 {}
C {sym/res.sym} 3200 0 0 0 {name=R1 value="\{100k*rscale\}"}
C {lab_pin.sym} 3200 -30 0 1 {name=l425 lab=ref_q}
C {lab_pin.sym} 3200 30 0 1 {name=l426 lab=ref_rc}
T {RC of the wide delay} 3290 -20 0 0 0.2 0.2 {}
C {sym/cap.sym} 3200 160 0 0 {name=C1 value="\{2.0f*cscale\}"}
C {lab_pin.sym} 3200 130 0 1 {name=l427 lab=ref_rc}
C {lab_pin.sym} 3200 190 0 1 {name=l428 lab=vss}
T {RC of the wide delay} 3290 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 320 0 0 {name=N107 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 290 0 1 {name=l429 lab=ref_rcb}
C {lab_pin.sym} 3180 320 0 0 {name=l430 lab=ref_rc}
C {lab_pin.sym} 3220 350 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 3220 320 0 1 {name=l432 lab=vss}
T {squares the RC ramp} 3290 300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 480 0 0 {name=N108 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 450 0 1 {name=l433 lab=ref_rcb}
C {lab_pin.sym} 3180 480 0 0 {name=l434 lab=ref_rc}
C {lab_pin.sym} 3220 510 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 3220 480 0 1 {name=l436 lab=vdd}
T {squares the RC ramp} 3290 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 640 0 0 {name=N109 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 610 0 1 {name=l437 lab=ref_late}
C {lab_pin.sym} 3180 640 0 0 {name=l438 lab=ref_rcb}
C {lab_pin.sym} 3220 670 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 3220 640 0 1 {name=l440 lab=vss}
T {delayed state} 3290 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 800 0 0 {name=N110 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 770 0 1 {name=l441 lab=ref_late}
C {lab_pin.sym} 3180 800 0 0 {name=l442 lab=ref_rcb}
C {lab_pin.sym} 3220 830 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 3220 800 0 1 {name=l444 lab=vdd}
T {delayed state} 3290 780 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 960 0 0 {name=N111 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 930 0 1 {name=l445 lab=ref_long}
C {lab_pin.sym} 3180 960 0 0 {name=l446 lab=ref_q}
C {lab_pin.sym} 3220 990 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 3220 960 0 1 {name=l448 lab=vdd}
T {state outlasts delay} 3290 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 1120 0 0 {name=N112 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 1090 0 1 {name=l449 lab=ref_long}
C {lab_pin.sym} 3180 1120 0 0 {name=l450 lab=ref_late}
C {lab_pin.sym} 3220 1150 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 3220 1120 0 1 {name=l452 lab=vdd}
T {state outlasts delay} 3290 1100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 1280 0 0 {name=N113 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 1250 0 1 {name=l453 lab=ref_long}
C {lab_pin.sym} 3180 1280 0 0 {name=l454 lab=ref_q}
C {lab_pin.sym} 3220 1310 0 1 {name=l455 lab=ref_lmid}
C {lab_pin.sym} 3220 1280 0 1 {name=l456 lab=vss}
T {state outlasts delay} 3290 1260 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 1440 0 0 {name=N114 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 1410 0 1 {name=l457 lab=ref_lmid}
C {lab_pin.sym} 3180 1440 0 0 {name=l458 lab=ref_late}
C {lab_pin.sym} 3220 1470 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 3220 1440 0 1 {name=l460 lab=vss}
T {state outlasts delay} 3290 1420 0 0 0.2 0.2 {}
C {sym/res.sym} 3200 1600 0 0 {name=R2 value="\{100k*rscale\}"}
C {lab_pin.sym} 3200 1570 0 1 {name=l461 lab=div_q}
C {lab_pin.sym} 3200 1630 0 1 {name=l462 lab=div_rc}
T {RC of the wide delay} 3290 1580 0 0 0.2 0.2 {}
C {sym/cap.sym} 3200 1760 0 0 {name=C2 value="\{2.0f*cscale\}"}
C {lab_pin.sym} 3200 1730 0 1 {name=l463 lab=div_rc}
C {lab_pin.sym} 3200 1790 0 1 {name=l464 lab=vss}
T {RC of the wide delay} 3290 1740 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 1920 0 0 {name=N115 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 1890 0 1 {name=l465 lab=div_rcb}
C {lab_pin.sym} 3180 1920 0 0 {name=l466 lab=div_rc}
C {lab_pin.sym} 3220 1950 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 3220 1920 0 1 {name=l468 lab=vss}
T {squares the RC ramp} 3290 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 2080 0 0 {name=N116 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 2050 0 1 {name=l469 lab=div_rcb}
C {lab_pin.sym} 3180 2080 0 0 {name=l470 lab=div_rc}
C {lab_pin.sym} 3220 2110 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 3220 2080 0 1 {name=l472 lab=vdd}
T {squares the RC ramp} 3290 2060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 2240 0 0 {name=N117 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 2210 0 1 {name=l473 lab=div_late}
C {lab_pin.sym} 3180 2240 0 0 {name=l474 lab=div_rcb}
C {lab_pin.sym} 3220 2270 0 1 {name=l475 lab=vss}
C {lab_pin.sym} 3220 2240 0 1 {name=l476 lab=vss}
T {delayed state} 3290 2220 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 2400 0 0 {name=N118 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 2370 0 1 {name=l477 lab=div_late}
C {lab_pin.sym} 3180 2400 0 0 {name=l478 lab=div_rcb}
C {lab_pin.sym} 3220 2430 0 1 {name=l479 lab=vdd}
C {lab_pin.sym} 3220 2400 0 1 {name=l480 lab=vdd}
T {delayed state} 3290 2380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 2560 0 0 {name=N119 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 2530 0 1 {name=l481 lab=div_long}
C {lab_pin.sym} 3180 2560 0 0 {name=l482 lab=div_q}
C {lab_pin.sym} 3220 2590 0 1 {name=l483 lab=vdd}
C {lab_pin.sym} 3220 2560 0 1 {name=l484 lab=vdd}
T {state outlasts delay} 3290 2540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 2720 0 0 {name=N120 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 2690 0 1 {name=l485 lab=div_long}
C {lab_pin.sym} 3180 2720 0 0 {name=l486 lab=div_late}
C {lab_pin.sym} 3220 2750 0 1 {name=l487 lab=vdd}
C {lab_pin.sym} 3220 2720 0 1 {name=l488 lab=vdd}
T {state outlasts delay} 3290 2700 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 2880 0 0 {name=N121 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 2850 0 1 {name=l489 lab=div_long}
C {lab_pin.sym} 3180 2880 0 0 {name=l490 lab=div_q}
C {lab_pin.sym} 3220 2910 0 1 {name=l491 lab=div_lmid}
C {lab_pin.sym} 3220 2880 0 1 {name=l492 lab=vss}
T {state outlasts delay} 3290 2860 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 3040 0 0 {name=N122 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3220 3010 0 1 {name=l493 lab=div_lmid}
C {lab_pin.sym} 3180 3040 0 0 {name=l494 lab=div_late}
C {lab_pin.sym} 3220 3070 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 3220 3040 0 1 {name=l496 lab=vss}
T {state outlasts delay} 3290 3020 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 3200 0 0 {name=N123 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3220 3170 0 1 {name=l497 lab=wide_set}
C {lab_pin.sym} 3180 3200 0 0 {name=l498 lab=ref_long}
C {lab_pin.sym} 3220 3230 0 1 {name=l499 lab=vdd}
C {lab_pin.sym} 3220 3200 0 1 {name=l500 lab=vdd}
T {either side too long sets the latch} 3290 3180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 3360 0 0 {name=N124 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3220 3330 0 1 {name=l501 lab=wide_set}
C {lab_pin.sym} 3180 3360 0 0 {name=l502 lab=div_long}
C {lab_pin.sym} 3220 3390 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 3220 3360 0 1 {name=l504 lab=vdd}
T {either side too long} 3290 3340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 3520 0 0 {name=N125 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3220 3490 0 1 {name=l505 lab=wide_set}
C {lab_pin.sym} 3180 3520 0 0 {name=l506 lab=ref_long}
C {lab_pin.sym} 3220 3550 0 1 {name=l507 lab=wide_mid}
C {lab_pin.sym} 3220 3520 0 1 {name=l508 lab=vss}
T {either side too long} 3290 3500 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3200 3680 0 0 {name=N126 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3220 3650 0 1 {name=l509 lab=wide_mid}
C {lab_pin.sym} 3180 3680 0 0 {name=l510 lab=div_long}
C {lab_pin.sym} 3220 3710 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 3220 3680 0 1 {name=l512 lab=vss}
T {either side too long} 3290 3660 0 0 0.2 0.2 {}
T {wide latch, clear dominant} 3560 -80 0 0 0.4 0.4 {}
C {sym/pfet.sym} 3600 0 0 0 {name=N127 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 -30 0 1 {name=l513 lab=wide_pmid}
C {lab_pin.sym} 3580 0 0 0 {name=l514 lab=wide_clear}
C {lab_pin.sym} 3620 30 0 1 {name=l515 lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l516 lab=vdd}
T {2 fins, two in series} 3690 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 160 0 0 {name=N128 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 130 0 1 {name=l517 lab=wide}
C {lab_pin.sym} 3580 160 0 0 {name=l518 lab=wide_hold_b}
C {lab_pin.sym} 3620 190 0 1 {name=l519 lab=wide_pmid}
C {lab_pin.sym} 3620 160 0 1 {name=l520 lab=vdd}
T {2 fins, two in series} 3690 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 320 0 0 {name=N129 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 290 0 1 {name=l521 lab=wide}
C {lab_pin.sym} 3580 320 0 0 {name=l522 lab=wide_clear}
C {lab_pin.sym} 3620 350 0 1 {name=l523 lab=vss}
C {lab_pin.sym} 3620 320 0 1 {name=l524 lab=vss}
T {2 fins, clear wins over the feedback} 3690 300 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 480 0 0 {name=N130 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3620 450 0 1 {name=l525 lab=wide}
C {lab_pin.sym} 3580 480 0 0 {name=l526 lab=wide_hold_b}
C {lab_pin.sym} 3620 510 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 3620 480 0 1 {name=l528 lab=vss}
T {holds wide low} 3690 460 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 640 0 0 {name=N131 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 610 0 1 {name=l529 lab=wide_hold_pmid}
C {lab_pin.sym} 3580 640 0 0 {name=l530 lab=wide_set}
C {lab_pin.sym} 3620 670 0 1 {name=l531 lab=vdd}
C {lab_pin.sym} 3620 640 0 1 {name=l532 lab=vdd}
T {2 fins, two in series} 3690 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 800 0 0 {name=N132 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 770 0 1 {name=l533 lab=wide_hold_b}
C {lab_pin.sym} 3580 800 0 0 {name=l534 lab=wide}
C {lab_pin.sym} 3620 830 0 1 {name=l535 lab=wide_hold_pmid}
C {lab_pin.sym} 3620 800 0 1 {name=l536 lab=vdd}
T {2 fins, two in series} 3690 780 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 960 0 0 {name=N133 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 3620 930 0 1 {name=l537 lab=wide_hold_b}
C {lab_pin.sym} 3580 960 0 0 {name=l538 lab=wide_set}
C {lab_pin.sym} 3620 990 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 3620 960 0 1 {name=l540 lab=vss}
T {2 fins, sets on a narrow pulse} 3690 940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 3600 1120 0 0 {name=N134 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3620 1090 0 1 {name=l541 lab=wide_hold_b}
C {lab_pin.sym} 3580 1120 0 0 {name=l542 lab=wide}
C {lab_pin.sym} 3620 1150 0 1 {name=l543 lab=vss}
C {lab_pin.sym} 3620 1120 0 1 {name=l544 lab=vss}
T {holds wide high} 3690 1100 0 0 0.2 0.2 {}
T {reset held while the filter is precharged} 4360 -80 0 0 0.4 0.4 {}
C {sym/pfet.sym} 4400 0 0 0 {name=N135 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4420 -30 0 1 {name=l545 lab=idle_pmid}
C {lab_pin.sym} 4380 0 0 0 {name=l546 lab=pre0}
C {lab_pin.sym} 4420 30 0 1 {name=l547 lab=vdd}
C {lab_pin.sym} 4420 0 0 1 {name=l548 lab=vdd}
T {1 fin, static decode of pre} 4490 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4400 160 0 0 {name=N136 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4420 130 0 1 {name=l549 lab=idle}
C {lab_pin.sym} 4380 160 0 0 {name=l550 lab=pre1}
C {lab_pin.sym} 4420 190 0 1 {name=l551 lab=idle_pmid}
C {lab_pin.sym} 4420 160 0 1 {name=l552 lab=vdd}
T {1 fin, static decode of pre} 4490 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4400 320 0 0 {name=N137 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4420 290 0 1 {name=l553 lab=idle}
C {lab_pin.sym} 4380 320 0 0 {name=l554 lab=pre0}
C {lab_pin.sym} 4420 350 0 1 {name=l555 lab=vss}
C {lab_pin.sym} 4420 320 0 1 {name=l556 lab=vss}
T {1 fin} 4490 300 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4400 480 0 0 {name=N138 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4420 450 0 1 {name=l557 lab=idle}
C {lab_pin.sym} 4380 480 0 0 {name=l558 lab=pre1}
C {lab_pin.sym} 4420 510 0 1 {name=l559 lab=vss}
C {lab_pin.sym} 4420 480 0 1 {name=l560 lab=vss}
T {1 fin} 4490 460 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4400 640 0 0 {name=N139 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 4420 610 0 1 {name=l561 lab=rst_nmid}
C {lab_pin.sym} 4380 640 0 0 {name=l562 lab=idle}
C {lab_pin.sym} 4420 670 0 1 {name=l563 lab=vss}
C {lab_pin.sym} 4420 640 0 1 {name=l564 lab=vss}
T {4 fins, in series with N57} 4490 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4400 800 0 0 {name=N140 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4420 770 0 1 {name=l565 lab=rst}
C {lab_pin.sym} 4380 800 0 0 {name=l566 lab=idle}
C {lab_pin.sym} 4420 830 0 1 {name=l567 lab=vdd}
C {lab_pin.sym} 4420 800 0 1 {name=l568 lab=vdd}
T {1 fin, holds rst high, no edge to make} 4490 780 0 0 0.2 0.2 {}
