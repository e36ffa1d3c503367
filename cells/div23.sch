v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=in}
C {opin.sym} 0 120 0 0 {name=p4 lab=out}
C {ipin.sym} 0 160 0 0 {name=p5 lab=modin}
C {opin.sym} 0 200 0 0 {name=p6 lab=modout}
C {ipin.sym} 0 240 0 0 {name=p7 lab=p}
C {ipin.sym} 0 280 0 0 {name=p8 lab=hold}
T {hold forces the toggle to its start state (out low) on each clock edge. It is an extra port because range extension must park the fourth cell, and is tied to vss elsewhere.} 0 -120 0 0 0.3 0.3 {}
C {sym/pfet.sym} 400 100 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
T {1 fin: static control, no speed needed} 440 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l1 lab=holdb}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 420 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 400 240 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
T {1 fin: static control, no speed needed} 440 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 210 0 0 {name=l5 lab=holdb}
C {lab_pin.sym} 380 240 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 420 270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 400 380 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
T {2 fins: toggle pull-up, rises in the low clock phase} 440 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 350 0 0 {name=l9 lab=toggle_pu}
C {lab_pin.sym} 380 380 0 0 {name=l10 lab=toggleb}
C {lab_pin.sym} 420 410 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 380 0 0 {name=l12 lab=vdd}
C {sym/pfet.sym} 400 520 0 0 {name=N4 model=pmos_rvt l=20n nfin=2}
T {2 fins: toggle pull-up, rises in the low clock phase} 440 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 0 {name=l13 lab=toggle_pu}
C {lab_pin.sym} 380 520 0 0 {name=l14 lab=swallowb}
C {lab_pin.sym} 420 550 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 520 0 0 {name=l16 lab=vdd}
C {sym/pfet.sym} 400 660 0 0 {name=N5 model=pmos_rvt l=20n nfin=2}
T {2 fins: toggle pull-up, rises in the low clock phase} 440 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 630 0 0 {name=l17 lab=toggle_pu}
C {lab_pin.sym} 380 660 0 0 {name=l18 lab=holdb}
C {lab_pin.sym} 420 690 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 660 0 0 {name=l20 lab=vdd}
C {sym/pfet.sym} 400 800 0 0 {name=N6 model=pmos_rvt l=20n nfin=3}
T {3 fins: clocked pull-up in series with the inputs} 440 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 0 {name=l21 lab=toggle_x}
C {lab_pin.sym} 380 800 0 0 {name=l22 lab=in}
C {lab_pin.sym} 420 830 0 0 {name=l23 lab=toggle_pu}
C {lab_pin.sym} 420 800 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 400 940 0 0 {name=N7 model=nmos_rvt l=20n nfin=3}
T {3 fins: 3-high stack} 440 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 910 0 0 {name=l25 lab=toggle_x}
C {lab_pin.sym} 380 940 0 0 {name=l26 lab=toggleb}
C {lab_pin.sym} 420 970 0 0 {name=l27 lab=toggle_pd0}
C {lab_pin.sym} 420 940 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 400 1080 0 0 {name=N8 model=nmos_rvt l=20n nfin=3}
T {3 fins: 3-high stack} 440 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1050 0 0 {name=l29 lab=toggle_pd0}
C {lab_pin.sym} 380 1080 0 0 {name=l30 lab=swallowb}
C {lab_pin.sym} 420 1110 0 0 {name=l31 lab=toggle_pd1}
C {lab_pin.sym} 420 1080 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 660 100 0 0 {name=N9 model=nmos_rvt l=20n nfin=3}
T {3 fins: 3-high stack} 700 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 70 0 0 {name=l33 lab=toggle_pd1}
C {lab_pin.sym} 640 100 0 0 {name=l34 lab=holdb}
C {lab_pin.sym} 680 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 680 100 0 0 {name=l36 lab=vss}
C {sym/pfet.sym} 660 240 0 0 {name=N10 model=pmos_rvt l=20n nfin=2}
T {2 fins: precharge while the clock is low} 700 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 210 0 0 {name=l37 lab=toggle_y}
C {lab_pin.sym} 640 240 0 0 {name=l38 lab=in}
C {lab_pin.sym} 680 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 680 240 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 660 380 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
T {2 fins: evaluate} 700 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 350 0 0 {name=l41 lab=toggle_y}
C {lab_pin.sym} 640 380 0 0 {name=l42 lab=toggle_x}
C {lab_pin.sym} 680 410 0 0 {name=l43 lab=toggle_ye}
C {lab_pin.sym} 680 380 0 0 {name=l44 lab=vss}
C {sym/nfet.sym} 660 520 0 0 {name=N12 model=nmos_rvt l=20n nfin=2}
T {2 fins: clocked foot} 700 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 490 0 0 {name=l45 lab=toggle_ye}
C {lab_pin.sym} 640 520 0 0 {name=l46 lab=in}
C {lab_pin.sym} 680 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 680 520 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 660 660 0 0 {name=N13 model=pmos_rvt l=20n nfin=2}
T {2 fins: output pull-up} 700 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 630 0 0 {name=l49 lab=toggleb}
C {lab_pin.sym} 640 660 0 0 {name=l50 lab=toggle_y}
C {lab_pin.sym} 680 690 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 680 660 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 660 800 0 0 {name=N14 model=nmos_rvt l=20n nfin=2}
T {2 fins: clocked output stack} 700 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 770 0 0 {name=l53 lab=toggleb}
C {lab_pin.sym} 640 800 0 0 {name=l54 lab=in}
C {lab_pin.sym} 680 830 0 0 {name=l55 lab=toggle_oe}
C {lab_pin.sym} 680 800 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 660 940 0 0 {name=N15 model=nmos_rvt l=20n nfin=2}
T {2 fins: output pull-down} 700 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 910 0 0 {name=l57 lab=toggle_oe}
C {lab_pin.sym} 640 940 0 0 {name=l58 lab=toggle_y}
C {lab_pin.sym} 680 970 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 680 940 0 0 {name=l60 lab=vss}
C {sym/pfet.sym} 660 1080 0 0 {name=N16 model=pmos_rvt l=20n nfin=3}
T {3 fins: drives the next cell clock and two gates here} 700 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1050 0 0 {name=l61 lab=out}
C {lab_pin.sym} 640 1080 0 0 {name=l62 lab=toggleb}
C {lab_pin.sym} 680 1110 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 680 1080 0 0 {name=l64 lab=vdd}
C {sym/nfet.sym} 920 100 0 0 {name=N17 model=nmos_rvt l=20n nfin=3}
T {3 fins: drives the next cell clock and two gates here} 960 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 70 0 0 {name=l65 lab=out}
C {lab_pin.sym} 900 100 0 0 {name=l66 lab=toggleb}
C {lab_pin.sym} 940 130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 940 100 0 0 {name=l68 lab=vss}
C {sym/pfet.sym} 920 240 0 0 {name=N18 model=pmos_rvt l=20n nfin=2}
T {2 fins: end of cycle pull-up, rises in the low clock phase} 960 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 210 0 0 {name=l69 lab=mod_pu}
C {lab_pin.sym} 900 240 0 0 {name=l70 lab=modin}
C {lab_pin.sym} 940 270 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 940 240 0 0 {name=l72 lab=vdd}
C {sym/pfet.sym} 920 380 0 0 {name=N19 model=pmos_rvt l=20n nfin=2}
T {2 fins: end of cycle pull-up, rises in the low clock phase} 960 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 350 0 0 {name=l73 lab=mod_pu}
C {lab_pin.sym} 900 380 0 0 {name=l74 lab=out}
C {lab_pin.sym} 940 410 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 940 380 0 0 {name=l76 lab=vdd}
C {sym/pfet.sym} 920 520 0 0 {name=N20 model=pmos_rvt l=20n nfin=3}
T {3 fins: clocked pull-up in series with the inputs} 960 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 490 0 0 {name=l77 lab=mod_x}
C {lab_pin.sym} 900 520 0 0 {name=l78 lab=in}
C {lab_pin.sym} 940 550 0 0 {name=l79 lab=mod_pu}
C {lab_pin.sym} 940 520 0 0 {name=l80 lab=vdd}
C {sym/nfet.sym} 920 660 0 0 {name=N21 model=nmos_rvt l=20n nfin=2}
T {2 fins: 2-high stack} 960 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 630 0 0 {name=l81 lab=mod_x}
C {lab_pin.sym} 900 660 0 0 {name=l82 lab=modin}
C {lab_pin.sym} 940 690 0 0 {name=l83 lab=mod_pd0}
C {lab_pin.sym} 940 660 0 0 {name=l84 lab=vss}
C {sym/nfet.sym} 920 800 0 0 {name=N22 model=nmos_rvt l=20n nfin=2}
T {2 fins: 2-high stack} 960 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 770 0 0 {name=l85 lab=mod_pd0}
C {lab_pin.sym} 900 800 0 0 {name=l86 lab=out}
C {lab_pin.sym} 940 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 940 800 0 0 {name=l88 lab=vss}
C {sym/pfet.sym} 920 940 0 0 {name=N23 model=pmos_rvt l=20n nfin=2}
T {2 fins: precharge while the clock is low} 960 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 910 0 0 {name=l89 lab=mod_y}
C {lab_pin.sym} 900 940 0 0 {name=l90 lab=in}
C {lab_pin.sym} 940 970 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 940 940 0 0 {name=l92 lab=vdd}
C {sym/nfet.sym} 920 1080 0 0 {name=N24 model=nmos_rvt l=20n nfin=2}
T {2 fins: evaluate} 960 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 1050 0 0 {name=l93 lab=mod_y}
C {lab_pin.sym} 900 1080 0 0 {name=l94 lab=mod_x}
C {lab_pin.sym} 940 1110 0 0 {name=l95 lab=mod_ye}
C {lab_pin.sym} 940 1080 0 0 {name=l96 lab=vss}
C {sym/nfet.sym} 1180 100 0 0 {name=N25 model=nmos_rvt l=20n nfin=2}
T {2 fins: clocked foot} 1220 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 70 0 0 {name=l97 lab=mod_ye}
C {lab_pin.sym} 1160 100 0 0 {name=l98 lab=in}
C {lab_pin.sym} 1200 130 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1200 100 0 0 {name=l100 lab=vss}
C {sym/pfet.sym} 1180 240 0 0 {name=N26 model=pmos_rvt l=20n nfin=2}
T {2 fins: output pull-up} 1220 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 210 0 0 {name=l101 lab=modb}
C {lab_pin.sym} 1160 240 0 0 {name=l102 lab=mod_y}
C {lab_pin.sym} 1200 270 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1200 240 0 0 {name=l104 lab=vdd}
C {sym/nfet.sym} 1180 380 0 0 {name=N27 model=nmos_rvt l=20n nfin=2}
T {2 fins: clocked output stack} 1220 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 350 0 0 {name=l105 lab=modb}
C {lab_pin.sym} 1160 380 0 0 {name=l106 lab=in}
C {lab_pin.sym} 1200 410 0 0 {name=l107 lab=mod_oe}
C {lab_pin.sym} 1200 380 0 0 {name=l108 lab=vss}
C {sym/nfet.sym} 1180 520 0 0 {name=N28 model=nmos_rvt l=20n nfin=2}
T {2 fins: output pull-down} 1220 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 490 0 0 {name=l109 lab=mod_oe}
C {lab_pin.sym} 1160 520 0 0 {name=l110 lab=mod_y}
C {lab_pin.sym} 1200 550 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1200 520 0 0 {name=l112 lab=vss}
C {sym/pfet.sym} 1180 660 0 0 {name=N29 model=pmos_rvt l=20n nfin=2}
T {2 fins: modout load is one cell or the retiming flop} 1220 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 630 0 0 {name=l113 lab=modout}
C {lab_pin.sym} 1160 660 0 0 {name=l114 lab=modb}
C {lab_pin.sym} 1200 690 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1200 660 0 0 {name=l116 lab=vdd}
C {sym/nfet.sym} 1180 800 0 0 {name=N30 model=nmos_rvt l=20n nfin=2}
T {2 fins: modout load is one cell or the retiming flop} 1220 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 770 0 0 {name=l117 lab=modout}
C {lab_pin.sym} 1160 800 0 0 {name=l118 lab=modb}
C {lab_pin.sym} 1200 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1200 800 0 0 {name=l120 lab=vss}
C {sym/pfet.sym} 1180 940 0 0 {name=N31 model=pmos_rvt l=20n nfin=2}
T {2 fins: swallow pull-up, rises in the low clock phase} 1220 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 910 0 0 {name=l121 lab=swallow_pu}
C {lab_pin.sym} 1160 940 0 0 {name=l122 lab=modin}
C {lab_pin.sym} 1200 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1200 940 0 0 {name=l124 lab=vdd}
C {sym/pfet.sym} 1180 1080 0 0 {name=N32 model=pmos_rvt l=20n nfin=2}
T {2 fins: swallow pull-up, rises in the low clock phase} 1220 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1050 0 0 {name=l125 lab=swallow_pu}
C {lab_pin.sym} 1160 1080 0 0 {name=l126 lab=out}
C {lab_pin.sym} 1200 1110 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1200 1080 0 0 {name=l128 lab=vdd}
C {sym/pfet.sym} 1440 100 0 0 {name=N33 model=pmos_rvt l=20n nfin=2}
T {2 fins: swallow pull-up, rises in the low clock phase} 1480 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 70 0 0 {name=l129 lab=swallow_pu}
C {lab_pin.sym} 1420 100 0 0 {name=l130 lab=p}
C {lab_pin.sym} 1460 130 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1460 100 0 0 {name=l132 lab=vdd}
C {sym/pfet.sym} 1440 240 0 0 {name=N34 model=pmos_rvt l=20n nfin=3}
T {3 fins: clocked pull-up in series with the inputs} 1480 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 210 0 0 {name=l133 lab=swallow_x}
C {lab_pin.sym} 1420 240 0 0 {name=l134 lab=in}
C {lab_pin.sym} 1460 270 0 0 {name=l135 lab=swallow_pu}
C {lab_pin.sym} 1460 240 0 0 {name=l136 lab=vdd}
C {sym/nfet.sym} 1440 380 0 0 {name=N35 model=nmos_rvt l=20n nfin=3}
T {3 fins: 3-high stack} 1480 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 350 0 0 {name=l137 lab=swallow_x}
C {lab_pin.sym} 1420 380 0 0 {name=l138 lab=modin}
C {lab_pin.sym} 1460 410 0 0 {name=l139 lab=swallow_pd0}
C {lab_pin.sym} 1460 380 0 0 {name=l140 lab=vss}
C {sym/nfet.sym} 1440 520 0 0 {name=N36 model=nmos_rvt l=20n nfin=3}
T {3 fins: 3-high stack} 1480 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 490 0 0 {name=l141 lab=swallow_pd0}
C {lab_pin.sym} 1420 520 0 0 {name=l142 lab=out}
C {lab_pin.sym} 1460 550 0 0 {name=l143 lab=swallow_pd1}
C {lab_pin.sym} 1460 520 0 0 {name=l144 lab=vss}
C {sym/nfet.sym} 1440 660 0 0 {name=N37 model=nmos_rvt l=20n nfin=3}
T {3 fins: 3-high stack} 1480 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 630 0 0 {name=l145 lab=swallow_pd1}
C {lab_pin.sym} 1420 660 0 0 {name=l146 lab=p}
C {lab_pin.sym} 1460 690 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1460 660 0 0 {name=l148 lab=vss}
C {sym/pfet.sym} 1440 800 0 0 {name=N38 model=pmos_rvt l=20n nfin=2}
T {2 fins: precharge while the clock is low} 1480 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 770 0 0 {name=l149 lab=swallow_y}
C {lab_pin.sym} 1420 800 0 0 {name=l150 lab=in}
C {lab_pin.sym} 1460 830 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1460 800 0 0 {name=l152 lab=vdd}
C {sym/nfet.sym} 1440 940 0 0 {name=N39 model=nmos_rvt l=20n nfin=2}
T {2 fins: evaluate} 1480 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 910 0 0 {name=l153 lab=swallow_y}
C {lab_pin.sym} 1420 940 0 0 {name=l154 lab=swallow_x}
C {lab_pin.sym} 1460 970 0 0 {name=l155 lab=swallow_ye}
C {lab_pin.sym} 1460 940 0 0 {name=l156 lab=vss}
C {sym/nfet.sym} 1440 1080 0 0 {name=N40 model=nmos_rvt l=20n nfin=2}
T {2 fins: clocked foot} 1480 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1050 0 0 {name=l157 lab=swallow_ye}
C {lab_pin.sym} 1420 1080 0 0 {name=l158 lab=in}
C {lab_pin.sym} 1460 1110 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1460 1080 0 0 {name=l160 lab=vss}
C {sym/pfet.sym} 1700 100 0 0 {name=N41 model=pmos_rvt l=20n nfin=2}
T {2 fins: output pull-up} 1740 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 70 0 0 {name=l161 lab=swallowb}
C {lab_pin.sym} 1680 100 0 0 {name=l162 lab=swallow_y}
C {lab_pin.sym} 1720 130 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1720 100 0 0 {name=l164 lab=vdd}
C {sym/nfet.sym} 1700 240 0 0 {name=N42 model=nmos_rvt l=20n nfin=2}
T {2 fins: clocked output stack} 1740 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 210 0 0 {name=l165 lab=swallowb}
C {lab_pin.sym} 1680 240 0 0 {name=l166 lab=in}
C {lab_pin.sym} 1720 270 0 0 {name=l167 lab=swallow_oe}
C {lab_pin.sym} 1720 240 0 0 {name=l168 lab=vss}
C {sym/nfet.sym} 1700 380 0 0 {name=N43 model=nmos_rvt l=20n nfin=2}
T {2 fins: output pull-down} 1740 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 350 0 0 {name=l169 lab=swallow_oe}
C {lab_pin.sym} 1680 380 0 0 {name=l170 lab=swallow_y}
C {lab_pin.sym} 1720 410 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1720 380 0 0 {name=l172 lab=vss}
