v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vss}
C {opin.sym} -100 0 0 0 {name=p3 lab=nbias}
C {opin.sym} -100 40 0 0 {name=p4 lab=pbias}
C {sym/pfet.sym} 200 100 0 0 {name=N1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=core}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {lvt for headroom at 0.665 V} 180 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 100 0 0 {name=N2 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vdd}
T {matches N1, 1:1 core mirror} 440 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 100 0 0 {name=N3 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=core}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=core}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {unit side of the 1:8 pair} 700 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 100 0 0 {name=N4 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=core}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=ptat}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {8x N3, sets the PTAT drop on R1} 960 145 0 0 0.2 0.2 {}
C {sym/res.sym} 1240 100 0 0 {name=R1 value="\{26k*rscale\}"}
C {lab_pin.sym} 1240 70 0 0 {name=l17 lab=ptat}
C {lab_pin.sym} 1240 130 0 0 {name=l18 lab=vss}
T {about 3 uA of PTAT current} 1220 145 0 0 0.2 0.2 {}
C {sym/res.sym} 1500 100 0 0 {name=R3 value="\{500k*rscale\}"}
C {lab_pin.sym} 1500 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 130 0 0 {name=l20 lab=kick}
T {weak pull-up, 1.4 uA once running} 1480 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1760 100 0 0 {name=N5 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1780 70 0 0 {name=l21 lab=kick}
C {lab_pin.sym} 1740 100 0 0 {name=l22 lab=core}
C {lab_pin.sym} 1780 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l24 lab=vss}
T {pulls kick low once the core runs} 1740 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2020 100 0 0 {name=N6 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2040 70 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 2000 100 0 0 {name=l26 lab=kick}
C {lab_pin.sym} 2040 130 0 0 {name=l27 lab=core}
C {lab_pin.sym} 2040 100 0 0 {name=l28 lab=vss}
T {start-up injector, off when running} 2000 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 300 0 0 {name=N7 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=loop}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vdd}
T {half a core current into the CTAT loop} 180 345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 300 0 0 {name=N8 model=nmos_rvt l=40n nfin=20}
C {lab_pin.sym} 480 270 0 0 {name=l33 lab=loop}
C {lab_pin.sym} 440 300 0 0 {name=l34 lab=vgs}
C {lab_pin.sym} 480 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l36 lab=vss}
T {wide, deep subthreshold for a steep CTAT Vgs} 440 345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 300 0 0 {name=N9 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 740 270 0 0 {name=l37 lab=ctat}
C {lab_pin.sym} 700 300 0 0 {name=l38 lab=loop}
C {lab_pin.sym} 740 330 0 0 {name=l39 lab=vgs}
C {lab_pin.sym} 740 300 0 0 {name=l40 lab=vss}
T {slvt follower keeps the loop inside 0.665 V} 700 345 0 0 0.2 0.2 {}
C {sym/res.sym} 980 300 0 0 {name=R2 value="\{35.8k*rscale\}"}
C {lab_pin.sym} 980 270 0 0 {name=l41 lab=vgs}
C {lab_pin.sym} 980 330 0 0 {name=l42 lab=vss}
T {sets the CTAT share, trimmed for flat I*R} 960 345 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1240 300 0 0 {name=N10 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1260 270 0 0 {name=l43 lab=ctat}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=ctat}
C {lab_pin.sym} 1260 330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1260 300 0 0 {name=l46 lab=vdd}
T {CTAT mirror input} 1220 345 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 300 0 0 {name=N11 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 1480 300 0 0 {name=l48 lab=pgate}
C {lab_pin.sym} 1520 330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l50 lab=vdd}
T {PTAT share into the output diode, 8:1} 1480 345 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1760 300 0 0 {name=N12 model=pmos_lvt l=40n nfin=32}
C {lab_pin.sym} 1780 270 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1740 300 0 0 {name=l52 lab=ctat}
C {lab_pin.sym} 1780 330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=vdd}
T {CTAT share, 8:1 with N10} 1740 345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2020 300 0 0 {name=N13 model=nmos_rvt l=40n nfin=32}
C {lab_pin.sym} 2040 270 0 0 {name=l55 lab=nbias}
C {lab_pin.sym} 2000 300 0 0 {name=l56 lab=nbias}
C {lab_pin.sym} 2040 330 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2040 300 0 0 {name=l58 lab=vss}
T {80 uA, charges the ring's 13 pF filter in the bias wait} 2000 345 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 500 0 0 {name=N14 model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 220 470 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 180 500 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 220 530 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l62 lab=vss}
T {copies 10 uA into the pbias diode} 180 545 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 500 0 0 {name=N15 model=pmos_rvt l=40n nfin=4}
C {lab_pin.sym} 480 470 0 0 {name=l63 lab=pbias}
C {lab_pin.sym} 440 500 0 0 {name=l64 lab=pbias}
C {lab_pin.sym} 480 530 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l66 lab=vdd}
T {10 uA, twice the published 5 uA unit} 440 545 0 0 0.2 0.2 {}
C {sym/cap.sym} 720 500 0 0 {name=C1 value="\{200f*cscale\}"}
C {lab_pin.sym} 720 470 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 720 530 0 0 {name=l68 lab=vss}
T {holds nbias against mirror gate kickback} 700 545 0 0 0.2 0.2 {}
C {sym/cap.sym} 980 500 0 0 {name=C2 value="\{200f*cscale\}"}
C {lab_pin.sym} 980 470 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 980 530 0 0 {name=l70 lab=vdd}
T {holds pbias against mirror gate kickback} 960 545 0 0 0.2 0.2 {}
C {code_shown.sym} 200 700 0 0 {name=s1 only_toplevel=false value=".nodeset v(nbias)=0.3935 v(pgate)=0.3845 v(ctat)=0.3701 v(core)=0.2969 v(loop)=0.48 v(vgs)=0.2617 v(ptat)=0.0751 v(pbias)=0.2885"}
T {With the 80 uA output branch some operating points (pump decks at tt) no longer converged on the core, so the cell carries its tt operating point as a guess.} 200 760 0 0 0.2 0.2 {}
