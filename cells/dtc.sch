v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=code2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=code3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=code4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=code5}
C {ipin.sym} -400 400 0 0 {name=p11 lab=code6}
C {ipin.sym} -400 440 0 0 {name=p12 lab=code7}
C {ipin.sym} -400 480 0 0 {name=p13 lab=code8}
C {ipin.sym} -400 520 0 0 {name=p14 lab=code9}
C {sym/pfet.sym} 0 0 0 0 {name=Nd1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in_d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {one fin, three stages give a set pulse of about 30 ps} 40 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 100 0 0 {name=Nd1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=in_d1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {one fin, three stages give a set pulse of about 30 ps} 40 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 0 0 0 {name=Nd2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=in_d2}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=in_d1}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
T {one fin, three stages give a set pulse of about 30 ps} 240 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 100 0 0 {name=Nd2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=in_d2}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=in_d1}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
T {one fin, three stages give a set pulse of about 30 ps} 240 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 0 0 0 {name=Nd3p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=in_late}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=in_d2}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
T {one fin, three stages give a set pulse of about 30 ps} 440 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 100 0 0 {name=Nd3n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=in_late}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=in_d2}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
T {one fin, three stages give a set pulse of about 30 ps} 440 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 0 0 0 {name=Nsetpa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=set_b}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=in}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
T {two fins, a clean pulse into the latch} 640 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 720 0 0 0 {name=Nsetpb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l29 lab=set_b}
C {lab_pin.sym} 700 0 0 0 {name=l30 lab=in_late}
C {lab_pin.sym} 740 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l32 lab=vdd}
T {two fins, a clean pulse into the latch} 760 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 100 0 0 {name=Nsetna model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 70 0 0 {name=l33 lab=set_b}
C {lab_pin.sym} 580 100 0 0 {name=l34 lab=in}
C {lab_pin.sym} 620 130 0 0 {name=l35 lab=set_mid}
C {lab_pin.sym} 620 100 0 0 {name=l36 lab=vss}
T {two fins, a clean pulse into the latch} 640 110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 200 0 0 {name=Nsetnb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=set_mid}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=in_late}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
T {two fins, a clean pulse into the latch} 640 210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 0 0 0 {name=Nlatpa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=run}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=set_b}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vdd}
T {two fins, the latch only drives the gate buffer} 940 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1020 0 0 0 {name=Nlatpb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1040 -30 0 0 {name=l45 lab=run}
C {lab_pin.sym} 1000 0 0 0 {name=l46 lab=hold_b}
C {lab_pin.sym} 1040 30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l48 lab=vdd}
T {two fins, the latch only drives the gate buffer} 1060 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 100 0 0 {name=Nlatna model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 70 0 0 {name=l49 lab=run}
C {lab_pin.sym} 880 100 0 0 {name=l50 lab=set_b}
C {lab_pin.sym} 920 130 0 0 {name=l51 lab=lat_mid}
C {lab_pin.sym} 920 100 0 0 {name=l52 lab=vss}
T {two fins, the latch only drives the gate buffer} 940 110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 200 0 0 {name=Nlatnb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 170 0 0 {name=l53 lab=lat_mid}
C {lab_pin.sym} 880 200 0 0 {name=l54 lab=hold_b}
C {lab_pin.sym} 920 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l56 lab=vss}
T {two fins, the latch only drives the gate buffer} 940 210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 0 0 0 {name=Nclrpa model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=hold_b}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=fire_b}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vdd}
T {two fins, matched to the other latch gate} 1240 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1320 0 0 0 {name=Nclrpb model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1340 -30 0 0 {name=l61 lab=hold_b}
C {lab_pin.sym} 1300 0 0 0 {name=l62 lab=run}
C {lab_pin.sym} 1340 30 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l64 lab=vdd}
T {two fins, matched to the other latch gate} 1360 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 100 0 0 {name=Nclrna model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 70 0 0 {name=l65 lab=hold_b}
C {lab_pin.sym} 1180 100 0 0 {name=l66 lab=fire_b}
C {lab_pin.sym} 1220 130 0 0 {name=l67 lab=clr_mid}
C {lab_pin.sym} 1220 100 0 0 {name=l68 lab=vss}
T {two fins, matched to the other latch gate} 1240 110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 200 0 0 {name=Nclrnb model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l69 lab=clr_mid}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=run}
C {lab_pin.sym} 1220 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l72 lab=vss}
T {two fins, matched to the other latch gate} 1240 210 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 0 0 0 {name=Ng1p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1520 -30 0 0 {name=l73 lab=run_b}
C {lab_pin.sym} 1480 0 0 0 {name=l74 lab=run}
C {lab_pin.sym} 1520 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l76 lab=vdd}
T {4 fins, taper into the gate driver} 1540 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 100 0 0 {name=Ng1n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1520 70 0 0 {name=l77 lab=run_b}
C {lab_pin.sym} 1480 100 0 0 {name=l78 lab=run}
C {lab_pin.sym} 1520 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l80 lab=vss}
T {4 fins, taper into the gate driver} 1540 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1700 0 0 0 {name=Ng2p model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1720 -30 0 0 {name=l81 lab=gate}
C {lab_pin.sym} 1680 0 0 0 {name=l82 lab=run_b}
C {lab_pin.sym} 1720 30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l84 lab=vdd}
T {16 fins, drives about 250 fins of driver and precharge gates} 1740 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1700 100 0 0 {name=Ng2n model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1720 70 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 1680 100 0 0 {name=l86 lab=run_b}
C {lab_pin.sym} 1720 130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l88 lab=vss}
T {16 fins, drives about 250 fins of driver and precharge gates} 1740 110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1900 100 0 0 {name=Ndrv0 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1920 70 0 0 {name=l89 lab=ramp}
C {lab_pin.sym} 1880 100 0 0 {name=l90 lab=gate}
C {lab_pin.sym} 1920 130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l92 lab=vss}
T {6 fins slvt, a long ramp keeps the sense stage's bow small} 1940 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1900 -100 0 0 {name=Npre model=pmos_rvt l=20n nfin=96}
C {lab_pin.sym} 1920 -130 0 0 {name=l93 lab=ramp}
C {lab_pin.sym} 1880 -100 0 0 {name=l94 lab=gate}
C {lab_pin.sym} 1920 -70 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1920 -100 0 0 {name=l96 lab=vdd}
T {96 fins, recharges the ramp within 1 ns at ss} 1940 -90 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2500 0 0 0 {name=Ns1p model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2520 -30 0 0 {name=l97 lab=sharp}
C {lab_pin.sym} 2480 0 0 0 {name=l98 lab=ramp}
C {lab_pin.sym} 2520 30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l100 lab=vdd}
T {8 fins slvt, fast sense keeps its delay nearly independent of the ramp slope} 2540 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2500 100 0 0 {name=Ns1n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2520 70 0 0 {name=l101 lab=sharp}
C {lab_pin.sym} 2480 100 0 0 {name=l102 lab=ramp}
C {lab_pin.sym} 2520 130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2520 100 0 0 {name=l104 lab=vss}
T {8 fins slvt, senses the ramp near 0.31 V} 2540 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2700 0 0 0 {name=Ns2p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2720 -30 0 0 {name=l105 lab=fire_b}
C {lab_pin.sym} 2680 0 0 0 {name=l106 lab=sharp}
C {lab_pin.sym} 2720 30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2720 0 0 0 {name=l108 lab=vdd}
T {2 fins slvt, light and fast load on the sense stage} 2740 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2700 100 0 0 {name=Ns2n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2720 70 0 0 {name=l109 lab=fire_b}
C {lab_pin.sym} 2680 100 0 0 {name=l110 lab=sharp}
C {lab_pin.sym} 2720 130 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2720 100 0 0 {name=l112 lab=vss}
T {2 fins slvt, light and fast load on the sense stage} 2740 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2900 0 0 0 {name=Ns3p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2920 -30 0 0 {name=l113 lab=out}
C {lab_pin.sym} 2880 0 0 0 {name=l114 lab=fire_b}
C {lab_pin.sym} 2920 30 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2920 0 0 0 {name=l116 lab=vdd}
T {4 fins, drives the refd load} 2940 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2900 100 0 0 {name=Ns3n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2920 70 0 0 {name=l117 lab=out}
C {lab_pin.sym} 2880 100 0 0 {name=l118 lab=fire_b}
C {lab_pin.sym} 2920 130 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2920 100 0 0 {name=l120 lab=vss}
T {4 fins, drives the refd load} 2940 110 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 800 0 0 {name=Ncb0p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l121 lab=sel_b0}
C {lab_pin.sym} -20 800 0 0 {name=l122 lab=code0}
C {lab_pin.sym} 20 830 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l124 lab=vdd}
T {1 fin code buffer, settles within 1 ns} 40 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 900 0 0 {name=Ncb0n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l125 lab=sel_b0}
C {lab_pin.sym} -20 900 0 0 {name=l126 lab=code0}
C {lab_pin.sym} 20 930 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l128 lab=vss}
T {1 fin code buffer, settles within 1 ns} 40 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1050 0 0 {name=Ncs0p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1020 0 0 {name=l129 lab=sel0}
C {lab_pin.sym} -20 1050 0 0 {name=l130 lab=sel_b0}
C {lab_pin.sym} 20 1080 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1050 0 0 {name=l132 lab=vdd}
T {1 fin, drives the switch gate} 40 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1150 0 0 {name=Ncs0n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1120 0 0 {name=l133 lab=sel0}
C {lab_pin.sym} -20 1150 0 0 {name=l134 lab=sel_b0}
C {lab_pin.sym} 20 1180 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 1150 0 0 {name=l136 lab=vss}
T {1 fin, drives the switch gate} 40 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 1300 0 0 {name=Nsw0 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 1270 0 0 {name=l137 lab=ramp}
C {lab_pin.sym} -20 1300 0 0 {name=l138 lab=sel0}
C {lab_pin.sym} 20 1330 0 0 {name=l139 lab=bank0}
C {lab_pin.sym} 20 1300 0 0 {name=l140 lab=vss}
T {2 fins slvt, two per unit so every bit has the same RC} 40 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1450 0 0 {name=Nbp0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1420 0 0 {name=l141 lab=bank0}
C {lab_pin.sym} -20 1450 0 0 {name=l142 lab=gate}
C {lab_pin.sym} 20 1480 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1450 0 0 {name=l144 lab=vdd}
T {1 fin, recharges the bank whether the bit is on or off} 40 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 0 1600 0 0 {name=C0 value=\{(1*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 0 1570 0 0 {name=l145 lab=bank0}
C {lab_pin.sym} 0 1630 0 0 {name=l146 lab=vss}
T {1 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 40 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 800 0 0 {name=Ncb1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 770 0 0 {name=l147 lab=sel_b1}
C {lab_pin.sym} 180 800 0 0 {name=l148 lab=code1}
C {lab_pin.sym} 220 830 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l150 lab=vdd}
T {1 fin code buffer, settles within 1 ns} 240 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 900 0 0 {name=Ncb1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 870 0 0 {name=l151 lab=sel_b1}
C {lab_pin.sym} 180 900 0 0 {name=l152 lab=code1}
C {lab_pin.sym} 220 930 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l154 lab=vss}
T {1 fin code buffer, settles within 1 ns} 240 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1050 0 0 {name=Ncs1p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1020 0 0 {name=l155 lab=sel1}
C {lab_pin.sym} 180 1050 0 0 {name=l156 lab=sel_b1}
C {lab_pin.sym} 220 1080 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 220 1050 0 0 {name=l158 lab=vdd}
T {1 fin, drives the switch gate} 240 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 1150 0 0 {name=Ncs1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1120 0 0 {name=l159 lab=sel1}
C {lab_pin.sym} 180 1150 0 0 {name=l160 lab=sel_b1}
C {lab_pin.sym} 220 1180 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 220 1150 0 0 {name=l162 lab=vss}
T {1 fin, drives the switch gate} 240 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 1300 0 0 {name=Nsw1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 220 1270 0 0 {name=l163 lab=ramp}
C {lab_pin.sym} 180 1300 0 0 {name=l164 lab=sel1}
C {lab_pin.sym} 220 1330 0 0 {name=l165 lab=bank1}
C {lab_pin.sym} 220 1300 0 0 {name=l166 lab=vss}
T {4 fins slvt, two per unit so every bit has the same RC} 240 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1450 0 0 {name=Nbp1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 1420 0 0 {name=l167 lab=bank1}
C {lab_pin.sym} 180 1450 0 0 {name=l168 lab=gate}
C {lab_pin.sym} 220 1480 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 220 1450 0 0 {name=l170 lab=vdd}
T {1 fin, recharges the bank whether the bit is on or off} 240 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 200 1600 0 0 {name=C1 value=\{(2*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 200 1570 0 0 {name=l171 lab=bank1}
C {lab_pin.sym} 200 1630 0 0 {name=l172 lab=vss}
T {2 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 240 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 800 0 0 {name=Ncb2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 770 0 0 {name=l173 lab=sel_b2}
C {lab_pin.sym} 380 800 0 0 {name=l174 lab=code2}
C {lab_pin.sym} 420 830 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l176 lab=vdd}
T {1 fin code buffer, settles within 1 ns} 440 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 900 0 0 {name=Ncb2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 870 0 0 {name=l177 lab=sel_b2}
C {lab_pin.sym} 380 900 0 0 {name=l178 lab=code2}
C {lab_pin.sym} 420 930 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l180 lab=vss}
T {1 fin code buffer, settles within 1 ns} 440 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1050 0 0 {name=Ncs2p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 1020 0 0 {name=l181 lab=sel2}
C {lab_pin.sym} 380 1050 0 0 {name=l182 lab=sel_b2}
C {lab_pin.sym} 420 1080 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 420 1050 0 0 {name=l184 lab=vdd}
T {1 fin, drives the switch gate} 440 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 1150 0 0 {name=Ncs2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 1120 0 0 {name=l185 lab=sel2}
C {lab_pin.sym} 380 1150 0 0 {name=l186 lab=sel_b2}
C {lab_pin.sym} 420 1180 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 420 1150 0 0 {name=l188 lab=vss}
T {1 fin, drives the switch gate} 440 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 1300 0 0 {name=Nsw2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 420 1270 0 0 {name=l189 lab=ramp}
C {lab_pin.sym} 380 1300 0 0 {name=l190 lab=sel2}
C {lab_pin.sym} 420 1330 0 0 {name=l191 lab=bank2}
C {lab_pin.sym} 420 1300 0 0 {name=l192 lab=vss}
T {8 fins slvt, two per unit so every bit has the same RC} 440 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1450 0 0 {name=Nbp2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 1420 0 0 {name=l193 lab=bank2}
C {lab_pin.sym} 380 1450 0 0 {name=l194 lab=gate}
C {lab_pin.sym} 420 1480 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 420 1450 0 0 {name=l196 lab=vdd}
T {1 fin, recharges the bank whether the bit is on or off} 440 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 400 1600 0 0 {name=C2 value=\{(4*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 400 1570 0 0 {name=l197 lab=bank2}
C {lab_pin.sym} 400 1630 0 0 {name=l198 lab=vss}
T {4 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 440 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 800 0 0 {name=Ncb3p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 770 0 0 {name=l199 lab=sel_b3}
C {lab_pin.sym} 580 800 0 0 {name=l200 lab=code3}
C {lab_pin.sym} 620 830 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l202 lab=vdd}
T {1 fin code buffer, settles within 1 ns} 640 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 900 0 0 {name=Ncb3n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 870 0 0 {name=l203 lab=sel_b3}
C {lab_pin.sym} 580 900 0 0 {name=l204 lab=code3}
C {lab_pin.sym} 620 930 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l206 lab=vss}
T {1 fin code buffer, settles within 1 ns} 640 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1050 0 0 {name=Ncs3p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 1020 0 0 {name=l207 lab=sel3}
C {lab_pin.sym} 580 1050 0 0 {name=l208 lab=sel_b3}
C {lab_pin.sym} 620 1080 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 620 1050 0 0 {name=l210 lab=vdd}
T {1 fin, drives the switch gate} 640 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1150 0 0 {name=Ncs3n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 1120 0 0 {name=l211 lab=sel3}
C {lab_pin.sym} 580 1150 0 0 {name=l212 lab=sel_b3}
C {lab_pin.sym} 620 1180 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 620 1150 0 0 {name=l214 lab=vss}
T {1 fin, drives the switch gate} 640 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 1300 0 0 {name=Nsw3 model=nmos_slvt l=20n nfin=16}
C {lab_pin.sym} 620 1270 0 0 {name=l215 lab=ramp}
C {lab_pin.sym} 580 1300 0 0 {name=l216 lab=sel3}
C {lab_pin.sym} 620 1330 0 0 {name=l217 lab=bank3}
C {lab_pin.sym} 620 1300 0 0 {name=l218 lab=vss}
T {16 fins slvt, two per unit so every bit has the same RC} 640 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 1450 0 0 {name=Nbp3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 1420 0 0 {name=l219 lab=bank3}
C {lab_pin.sym} 580 1450 0 0 {name=l220 lab=gate}
C {lab_pin.sym} 620 1480 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 620 1450 0 0 {name=l222 lab=vdd}
T {1 fin, recharges the bank whether the bit is on or off} 640 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 600 1600 0 0 {name=C3 value=\{(8*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 600 1570 0 0 {name=l223 lab=bank3}
C {lab_pin.sym} 600 1630 0 0 {name=l224 lab=vss}
T {8 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 640 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 800 0 0 {name=Ncb4p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 770 0 0 {name=l225 lab=sel_b4}
C {lab_pin.sym} 780 800 0 0 {name=l226 lab=code4}
C {lab_pin.sym} 820 830 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l228 lab=vdd}
T {1 fin code buffer, settles within 1 ns} 840 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 900 0 0 {name=Ncb4n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 870 0 0 {name=l229 lab=sel_b4}
C {lab_pin.sym} 780 900 0 0 {name=l230 lab=code4}
C {lab_pin.sym} 820 930 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l232 lab=vss}
T {1 fin code buffer, settles within 1 ns} 840 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1050 0 0 {name=Ncs4p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 1020 0 0 {name=l233 lab=sel4}
C {lab_pin.sym} 780 1050 0 0 {name=l234 lab=sel_b4}
C {lab_pin.sym} 820 1080 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 820 1050 0 0 {name=l236 lab=vdd}
T {1 fin, drives the switch gate} 840 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 1150 0 0 {name=Ncs4n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 1120 0 0 {name=l237 lab=sel4}
C {lab_pin.sym} 780 1150 0 0 {name=l238 lab=sel_b4}
C {lab_pin.sym} 820 1180 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 820 1150 0 0 {name=l240 lab=vss}
T {1 fin, drives the switch gate} 840 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 1300 0 0 {name=Nsw4 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 820 1270 0 0 {name=l241 lab=ramp}
C {lab_pin.sym} 780 1300 0 0 {name=l242 lab=sel4}
C {lab_pin.sym} 820 1330 0 0 {name=l243 lab=bank4}
C {lab_pin.sym} 820 1300 0 0 {name=l244 lab=vss}
T {32 fins slvt, two per unit so every bit has the same RC} 840 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 1450 0 0 {name=Nbp4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 1420 0 0 {name=l245 lab=bank4}
C {lab_pin.sym} 780 1450 0 0 {name=l246 lab=gate}
C {lab_pin.sym} 820 1480 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 820 1450 0 0 {name=l248 lab=vdd}
T {2 fins, recharges the bank whether the bit is on or off} 840 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 800 1600 0 0 {name=C4 value=\{(16*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 800 1570 0 0 {name=l249 lab=bank4}
C {lab_pin.sym} 800 1630 0 0 {name=l250 lab=vss}
T {16 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 840 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 800 0 0 {name=Ncb5p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 770 0 0 {name=l251 lab=sel_b5}
C {lab_pin.sym} 980 800 0 0 {name=l252 lab=code5}
C {lab_pin.sym} 1020 830 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l254 lab=vdd}
T {1 fin code buffer, settles within 1 ns} 1040 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 900 0 0 {name=Ncb5n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 870 0 0 {name=l255 lab=sel_b5}
C {lab_pin.sym} 980 900 0 0 {name=l256 lab=code5}
C {lab_pin.sym} 1020 930 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l258 lab=vss}
T {1 fin code buffer, settles within 1 ns} 1040 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 1050 0 0 {name=Ncs5p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 1020 0 0 {name=l259 lab=sel5}
C {lab_pin.sym} 980 1050 0 0 {name=l260 lab=sel_b5}
C {lab_pin.sym} 1020 1080 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1020 1050 0 0 {name=l262 lab=vdd}
T {1 fin, drives the switch gate} 1040 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 1150 0 0 {name=Ncs5n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 1120 0 0 {name=l263 lab=sel5}
C {lab_pin.sym} 980 1150 0 0 {name=l264 lab=sel_b5}
C {lab_pin.sym} 1020 1180 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1020 1150 0 0 {name=l266 lab=vss}
T {1 fin, drives the switch gate} 1040 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1000 1300 0 0 {name=Nsw5 model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1020 1270 0 0 {name=l267 lab=ramp}
C {lab_pin.sym} 980 1300 0 0 {name=l268 lab=sel5}
C {lab_pin.sym} 1020 1330 0 0 {name=l269 lab=bank5}
C {lab_pin.sym} 1020 1300 0 0 {name=l270 lab=vss}
T {64 fins slvt, two per unit so every bit has the same RC} 1040 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 1450 0 0 {name=Nbp5 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 1420 0 0 {name=l271 lab=bank5}
C {lab_pin.sym} 980 1450 0 0 {name=l272 lab=gate}
C {lab_pin.sym} 1020 1480 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1020 1450 0 0 {name=l274 lab=vdd}
T {4 fins, recharges the bank whether the bit is on or off} 1040 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 1000 1600 0 0 {name=C5 value=\{(32*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 1000 1570 0 0 {name=l275 lab=bank5}
C {lab_pin.sym} 1000 1630 0 0 {name=l276 lab=vss}
T {32 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 1040 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 800 0 0 {name=Ncb6p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=l277 lab=sel_b6}
C {lab_pin.sym} 1180 800 0 0 {name=l278 lab=code6}
C {lab_pin.sym} 1220 830 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l280 lab=vdd}
T {2 fins code buffer, settles within 1 ns} 1240 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 900 0 0 {name=Ncb6n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 870 0 0 {name=l281 lab=sel_b6}
C {lab_pin.sym} 1180 900 0 0 {name=l282 lab=code6}
C {lab_pin.sym} 1220 930 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l284 lab=vss}
T {2 fins code buffer, settles within 1 ns} 1240 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1050 0 0 {name=Ncs6p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1020 0 0 {name=l285 lab=sel6}
C {lab_pin.sym} 1180 1050 0 0 {name=l286 lab=sel_b6}
C {lab_pin.sym} 1220 1080 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 1220 1050 0 0 {name=l288 lab=vdd}
T {2 fins, drives the switch gate} 1240 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1150 0 0 {name=Ncs6n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1120 0 0 {name=l289 lab=sel6}
C {lab_pin.sym} 1180 1150 0 0 {name=l290 lab=sel_b6}
C {lab_pin.sym} 1220 1180 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1220 1150 0 0 {name=l292 lab=vss}
T {2 fins, drives the switch gate} 1240 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 1300 0 0 {name=Nsw6 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1220 1270 0 0 {name=l293 lab=ramp}
C {lab_pin.sym} 1180 1300 0 0 {name=l294 lab=sel6}
C {lab_pin.sym} 1220 1330 0 0 {name=l295 lab=bank6}
C {lab_pin.sym} 1220 1300 0 0 {name=l296 lab=vss}
T {128 fins slvt, two per unit so every bit has the same RC} 1240 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 1450 0 0 {name=Nbp6 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 1420 0 0 {name=l297 lab=bank6}
C {lab_pin.sym} 1180 1450 0 0 {name=l298 lab=gate}
C {lab_pin.sym} 1220 1480 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1220 1450 0 0 {name=l300 lab=vdd}
T {8 fins, recharges the bank whether the bit is on or off} 1240 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 1200 1600 0 0 {name=C6 value=\{(64*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 1200 1570 0 0 {name=l301 lab=bank6}
C {lab_pin.sym} 1200 1630 0 0 {name=l302 lab=vss}
T {64 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 1240 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 800 0 0 {name=Ncb7p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1420 770 0 0 {name=l303 lab=sel_b7}
C {lab_pin.sym} 1380 800 0 0 {name=l304 lab=code7}
C {lab_pin.sym} 1420 830 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l306 lab=vdd}
T {4 fins code buffer, settles within 1 ns} 1440 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1400 900 0 0 {name=Ncb7n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1420 870 0 0 {name=l307 lab=sel_b7}
C {lab_pin.sym} 1380 900 0 0 {name=l308 lab=code7}
C {lab_pin.sym} 1420 930 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 1420 900 0 0 {name=l310 lab=vss}
T {4 fins code buffer, settles within 1 ns} 1440 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 1050 0 0 {name=Ncs7p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1420 1020 0 0 {name=l311 lab=sel7}
C {lab_pin.sym} 1380 1050 0 0 {name=l312 lab=sel_b7}
C {lab_pin.sym} 1420 1080 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1420 1050 0 0 {name=l314 lab=vdd}
T {4 fins, drives the switch gate} 1440 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1400 1150 0 0 {name=Ncs7n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1420 1120 0 0 {name=l315 lab=sel7}
C {lab_pin.sym} 1380 1150 0 0 {name=l316 lab=sel_b7}
C {lab_pin.sym} 1420 1180 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 1420 1150 0 0 {name=l318 lab=vss}
T {4 fins, drives the switch gate} 1440 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1400 1300 0 0 {name=Nsw7 model=nmos_slvt l=20n nfin=256}
C {lab_pin.sym} 1420 1270 0 0 {name=l319 lab=ramp}
C {lab_pin.sym} 1380 1300 0 0 {name=l320 lab=sel7}
C {lab_pin.sym} 1420 1330 0 0 {name=l321 lab=bank7}
C {lab_pin.sym} 1420 1300 0 0 {name=l322 lab=vss}
T {256 fins slvt, two per unit so every bit has the same RC} 1440 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 1450 0 0 {name=Nbp7 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1420 1420 0 0 {name=l323 lab=bank7}
C {lab_pin.sym} 1380 1450 0 0 {name=l324 lab=gate}
C {lab_pin.sym} 1420 1480 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 1420 1450 0 0 {name=l326 lab=vdd}
T {16 fins, recharges the bank whether the bit is on or off} 1440 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 1400 1600 0 0 {name=C7 value=\{(128*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 1400 1570 0 0 {name=l327 lab=bank7}
C {lab_pin.sym} 1400 1630 0 0 {name=l328 lab=vss}
T {128 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 1440 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 800 0 0 {name=Ncb8p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 770 0 0 {name=l329 lab=sel_b8}
C {lab_pin.sym} 1580 800 0 0 {name=l330 lab=code8}
C {lab_pin.sym} 1620 830 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l332 lab=vdd}
T {8 fins code buffer, settles within 1 ns} 1640 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 900 0 0 {name=Ncb8n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 870 0 0 {name=l333 lab=sel_b8}
C {lab_pin.sym} 1580 900 0 0 {name=l334 lab=code8}
C {lab_pin.sym} 1620 930 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l336 lab=vss}
T {8 fins code buffer, settles within 1 ns} 1640 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1050 0 0 {name=Ncs8p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 1020 0 0 {name=l337 lab=sel8}
C {lab_pin.sym} 1580 1050 0 0 {name=l338 lab=sel_b8}
C {lab_pin.sym} 1620 1080 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 1620 1050 0 0 {name=l340 lab=vdd}
T {8 fins, drives the switch gate} 1640 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 1150 0 0 {name=Ncs8n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 1120 0 0 {name=l341 lab=sel8}
C {lab_pin.sym} 1580 1150 0 0 {name=l342 lab=sel_b8}
C {lab_pin.sym} 1620 1180 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1620 1150 0 0 {name=l344 lab=vss}
T {8 fins, drives the switch gate} 1640 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1600 1300 0 0 {name=Nsw8 model=nmos_slvt l=20n nfin=512}
C {lab_pin.sym} 1620 1270 0 0 {name=l345 lab=ramp}
C {lab_pin.sym} 1580 1300 0 0 {name=l346 lab=sel8}
C {lab_pin.sym} 1620 1330 0 0 {name=l347 lab=bank8}
C {lab_pin.sym} 1620 1300 0 0 {name=l348 lab=vss}
T {512 fins slvt, two per unit so every bit has the same RC} 1640 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 1450 0 0 {name=Nbp8 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1620 1420 0 0 {name=l349 lab=bank8}
C {lab_pin.sym} 1580 1450 0 0 {name=l350 lab=gate}
C {lab_pin.sym} 1620 1480 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 1620 1450 0 0 {name=l352 lab=vdd}
T {32 fins, recharges the bank whether the bit is on or off} 1640 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 1600 1600 0 0 {name=C8 value=\{(256*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 1600 1570 0 0 {name=l353 lab=bank8}
C {lab_pin.sym} 1600 1630 0 0 {name=l354 lab=vss}
T {256 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 1640 1610 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 800 0 0 {name=Ncb9p model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1820 770 0 0 {name=l355 lab=sel_b9}
C {lab_pin.sym} 1780 800 0 0 {name=l356 lab=code9}
C {lab_pin.sym} 1820 830 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l358 lab=vdd}
T {16 fins code buffer, settles within 1 ns} 1840 810 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 900 0 0 {name=Ncb9n model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1820 870 0 0 {name=l359 lab=sel_b9}
C {lab_pin.sym} 1780 900 0 0 {name=l360 lab=code9}
C {lab_pin.sym} 1820 930 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l362 lab=vss}
T {16 fins code buffer, settles within 1 ns} 1840 910 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 1050 0 0 {name=Ncs9p model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1820 1020 0 0 {name=l363 lab=sel9}
C {lab_pin.sym} 1780 1050 0 0 {name=l364 lab=sel_b9}
C {lab_pin.sym} 1820 1080 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 1820 1050 0 0 {name=l366 lab=vdd}
T {16 fins, drives the switch gate} 1840 1060 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1150 0 0 {name=Ncs9n model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1820 1120 0 0 {name=l367 lab=sel9}
C {lab_pin.sym} 1780 1150 0 0 {name=l368 lab=sel_b9}
C {lab_pin.sym} 1820 1180 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 1820 1150 0 0 {name=l370 lab=vss}
T {16 fins, drives the switch gate} 1840 1160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1800 1300 0 0 {name=Nsw9 model=nmos_slvt l=20n nfin=1024}
C {lab_pin.sym} 1820 1270 0 0 {name=l371 lab=ramp}
C {lab_pin.sym} 1780 1300 0 0 {name=l372 lab=sel9}
C {lab_pin.sym} 1820 1330 0 0 {name=l373 lab=bank9}
C {lab_pin.sym} 1820 1300 0 0 {name=l374 lab=vss}
T {1024 fins slvt, two per unit so every bit has the same RC} 1840 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 1450 0 0 {name=Nbp9 model=pmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1820 1420 0 0 {name=l375 lab=bank9}
C {lab_pin.sym} 1780 1450 0 0 {name=l376 lab=gate}
C {lab_pin.sym} 1820 1480 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 1820 1450 0 0 {name=l378 lab=vdd}
T {64 fins, recharges the bank whether the bit is on or off} 1840 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 1800 1600 0 0 {name=C9 value=\{(512*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 1800 1570 0 0 {name=l379 lab=bank9}
C {lab_pin.sym} 1800 1630 0 0 {name=l380 lab=vss}
T {512 units of 1.2f, less 0.2f for the wire and junctions of its bank node} 1840 1610 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2000 1300 0 0 {name=Nswfix model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} 2020 1270 0 0 {name=lfx1 lab=ramp}
C {lab_pin.sym} 1980 1300 0 0 {name=lfx2 lab=vdd}
C {lab_pin.sym} 2020 1330 0 0 {name=lfx3 lab=bank_fixed}
C {lab_pin.sym} 2020 1300 0 0 {name=lfx4 lab=vss}
T {64 fins slvt, always on, two per unit as in the bank} 2040 1310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2000 1450 0 0 {name=Nbpfix model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2020 1420 0 0 {name=lfx5 lab=bank_fixed}
C {lab_pin.sym} 1980 1450 0 0 {name=lfx6 lab=gate}
C {lab_pin.sym} 2020 1480 0 0 {name=lfx7 lab=vdd}
C {lab_pin.sym} 2020 1450 0 0 {name=lfx8 lab=vdd}
T {4 fins, one per 8 units as in the bank} 2040 1460 0 0 0.2 0.2 {}
C {sym/cap.sym} 2000 1600 0 0 {name=Cfix value=\{(32*1.2f-0.2f)*cscale\}}
C {lab_pin.sym} 2000 1570 0 0 {name=lfx9 lab=bank_fixed}
C {lab_pin.sym} 2000 1630 0 0 {name=lfx10 lab=vss}
T {32 units always on, so even at code 0 the ramp plateaus above the sense threshold} 2040 1610 0 0 0.2 0.2 {}
