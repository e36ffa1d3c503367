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
C {sym/pfet.sym} 400 100 0 0 {name=N1 model=pmos_rvt l=20n nfin=3}
T {3 fins: light load on the ring output, wider than the NMOS for equal edges} 440 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l1 lab=stage1}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 420 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 400 240 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
T {2 fins: light load on the ring output} 440 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 210 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} 380 240 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 400 380 0 0 {name=N3 model=pmos_rvt l=20n nfin=12}
T {12 fins: taper of about 4, wider than the NMOS for equal edges} 440 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 350 0 0 {name=l9 lab=stage2}
C {lab_pin.sym} 380 380 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 420 410 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 380 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 400 520 0 0 {name=N4 model=nmos_rvt l=20n nfin=9}
T {9 fins: taper of about 4} 440 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 0 {name=l13 lab=stage2}
C {lab_pin.sym} 380 520 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 420 550 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 520 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 400 660 0 0 {name=N5 model=pmos_rvt l=20n nfin=48}
T {48 fins: taper of about 4, wider than the NMOS for equal edges} 440 670 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 630 0 0 {name=l17 lab=stage3}
C {lab_pin.sym} 380 660 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 420 690 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 660 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 400 800 0 0 {name=N6 model=nmos_rvt l=20n nfin=36}
T {36 fins: taper of about 4} 440 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 0 {name=l21 lab=stage3}
C {lab_pin.sym} 380 800 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 420 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 400 940 0 0 {name=N7 model=pmos_rvt l=20n nfin=192}
T {192 fins: drives the 250 fF clock tree, wider than the NMOS for equal edges} 440 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 910 0 0 {name=l25 lab=out}
C {lab_pin.sym} 380 940 0 0 {name=l26 lab=stage3}
C {lab_pin.sym} 420 970 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 940 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 400 1080 0 0 {name=N8 model=nmos_rvt l=20n nfin=144}
T {144 fins: drives the 250 fF clock tree} 440 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1050 0 0 {name=l29 lab=out}
C {lab_pin.sym} 380 1080 0 0 {name=l30 lab=stage3}
C {lab_pin.sym} 420 1110 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 1080 0 0 {name=l32 lab=vss}
