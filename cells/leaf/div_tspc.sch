v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins: input pull-up, clock low only} 40 40 0 0 0.2 0.2 {}
T {2 fins: series with the input device} 340 40 0 0 0.2 0.2 {}
T {2 fins: input pull-down} 640 40 0 0 0.2 0.2 {}
T {2 fins: precharge within half a cycle} 940 40 0 0 0.2 0.2 {}
T {3 fins: discharges the output stage gates} 1240 40 0 0 0.2 0.2 {}
T {3 fins: clocked foot of the evaluate stack} 1540 40 0 0 0.2 0.2 {}
T {4 fins: drives up to five gate inputs} 40 340 0 0 0.2 0.2 {}
T {4 fins: clocked output pull-down} 340 340 0 0 0.2 0.2 {}
T {4 fins: output pull-down data device} 640 340 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {asap7/nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 0 300 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 300 300 0 0 {name=N8 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=qb}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=n3}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {asap7/nfet.sym} 600 300 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=n3}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
C {asap7/wcap.sym} 0 800 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 770 0 0 {name=l37 lab=n1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l38 lab=vss}
C {asap7/wcap.sym} 150 800 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 150 770 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 150 830 0 0 {name=l40 lab=vss}
C {asap7/wcap.sym} 300 800 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 300 770 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 300 830 0 0 {name=l42 lab=vss}
C {asap7/wcap.sym} 450 800 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 450 770 0 0 {name=l43 lab=n2}
C {devices/lab_pin.sym} 450 830 0 0 {name=l44 lab=vss}
C {asap7/wcap.sym} 600 800 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} 600 770 0 0 {name=l45 lab=qb}
C {devices/lab_pin.sym} 600 830 0 0 {name=l46 lab=vss}
C {asap7/wcap.sym} 750 800 0 0 {name=C6 value=\{cwire\}}
C {devices/lab_pin.sym} 750 770 0 0 {name=l47 lab=n3}
C {devices/lab_pin.sym} 750 830 0 0 {name=l48 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 -300 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -100 -300 0 0 {name=p3 lab=qb}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 -300 0 0 {name=p5 lab=vss}
