v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins: tap for a count of six or seven} 40 40 0 0 0.2 0.2 {}
T {2 fins: static mode select} 340 40 0 0 0.2 0.2 {}
T {2 fins: tap for a count of seven or eight} 640 40 0 0 0.2 0.2 {}
T {2 fins: static mode select} 940 40 0 0 0.2 0.2 {}
T {2 fins: static mode select} 1240 40 0 0 0.2 0.2 {}
T {2 fins: clears illegal states} 1540 40 0 0 0.2 0.2 {}
T {2 fins: clears illegal states} 40 340 0 0 0.2 0.2 {}
T {2 fins: clears illegal states} 340 340 0 0 0.2 0.2 {}
T {3 fins: up to five-high stack} 640 340 0 0 0.2 0.2 {}
T {3 fins: static mode select} 940 340 0 0 0.2 0.2 {}
T {3 fins: up to five-high stack} 1240 340 0 0 0.2 0.2 {}
T {3 fins: static mode select} 1540 340 0 0 0.2 0.2 {}
T {3 fins: static mode select} 40 640 0 0 0.2 0.2 {}
T {3 fins: up to five-high stack} 340 640 0 0 0.2 0.2 {}
T {3 fins: up to five-high stack} 640 640 0 0 0.2 0.2 {}
T {3 fins: up to five-high stack} 940 640 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=f}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=c2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=f}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=c3}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=n2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 900 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=n2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=p0}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=f}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=cb0}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=n3}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {asap7/nfet.sym} 0 300 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=n3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=c1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 300 300 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=n3}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=c2}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 600 300 0 0 {name=N9 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=m1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=c2}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 900 300 0 0 {name=N10 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 920 270 0 0 {name=l37 lab=m1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=a}
C {devices/lab_pin.sym} 920 330 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 lab=vdd}
C {asap7/pfet.sym} 1200 300 0 0 {name=N11 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l41 lab=m2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=c3}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l43 lab=m1}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 lab=vdd}
C {asap7/pfet.sym} 1500 300 0 0 {name=N12 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=m3}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=p0}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l47 lab=m1}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l48 lab=vdd}
C {asap7/pfet.sym} 0 600 0 0 {name=N13 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=m2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=p1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=m3}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
C {asap7/pfet.sym} 300 600 0 0 {name=N14 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 lab=f}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=cb0}
C {devices/lab_pin.sym} 320 630 0 0 {name=l55 lab=m2}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=vdd}
C {asap7/pfet.sym} 600 600 0 0 {name=N15 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 570 0 0 {name=l57 lab=m4}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=c1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l59 lab=m2}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 lab=vdd}
C {asap7/pfet.sym} 900 600 0 0 {name=N16 model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 lab=f}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=c2}
C {devices/lab_pin.sym} 920 630 0 0 {name=l63 lab=m4}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 lab=vdd}
C {asap7/wcap.sym} 0 1100 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l65 lab=f}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l66 lab=vss}
C {asap7/wcap.sym} 150 1100 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 150 1070 0 0 {name=l67 lab=n1}
C {devices/lab_pin.sym} 150 1130 0 0 {name=l68 lab=vss}
C {asap7/wcap.sym} 300 1100 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l69 lab=n2}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l70 lab=vss}
C {asap7/wcap.sym} 450 1100 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 450 1070 0 0 {name=l71 lab=n3}
C {devices/lab_pin.sym} 450 1130 0 0 {name=l72 lab=vss}
C {asap7/wcap.sym} 600 1100 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l73 lab=m1}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l74 lab=vss}
C {asap7/wcap.sym} 750 1100 0 0 {name=C6 value=\{cwire\}}
C {devices/lab_pin.sym} 750 1070 0 0 {name=l75 lab=m2}
C {devices/lab_pin.sym} 750 1130 0 0 {name=l76 lab=vss}
C {asap7/wcap.sym} 900 1100 0 0 {name=C7 value=\{cwire\}}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l77 lab=m3}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l78 lab=vss}
C {asap7/wcap.sym} 1050 1100 0 0 {name=C8 value=\{cwire\}}
C {devices/lab_pin.sym} 1050 1070 0 0 {name=l79 lab=m4}
C {devices/lab_pin.sym} 1050 1130 0 0 {name=l80 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=c2}
C {devices/ipin.sym} -200 -300 0 0 {name=p2 lab=c3}
C {devices/ipin.sym} -100 -300 0 0 {name=p3 lab=a}
C {devices/ipin.sym} 0 -300 0 0 {name=p4 lab=p0}
C {devices/ipin.sym} 100 -300 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} 200 -300 0 0 {name=p6 lab=cb0}
C {devices/ipin.sym} 300 -300 0 0 {name=p7 lab=c1}
C {devices/opin.sym} 400 -300 0 0 {name=p8 lab=f}
C {devices/iopin.sym} 500 -300 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 600 -300 0 0 {name=p10 lab=vss}
