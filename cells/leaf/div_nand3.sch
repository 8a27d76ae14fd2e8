v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3 fins: three-high stack} 40 40 0 0 0.2 0.2 {}
T {3 fins: three-high stack} 340 40 0 0 0.2 0.2 {}
T {3 fins: three-high stack} 640 40 0 0 0.2 0.2 {}
T {2 fins: single device pull-up} 940 40 0 0 0.2 0.2 {}
T {2 fins: single device pull-up} 1240 40 0 0 0.2 0.2 {}
T {2 fins: single device pull-up} 1540 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=n2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=n2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {asap7/pfet.sym} 1200 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {asap7/pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=c}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {asap7/wcap.sym} 0 500 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 470 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 0 530 0 0 {name=l26 lab=vss}
C {asap7/wcap.sym} 150 500 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 150 470 0 0 {name=l27 lab=n1}
C {devices/lab_pin.sym} 150 530 0 0 {name=l28 lab=vss}
C {asap7/wcap.sym} 300 500 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 300 470 0 0 {name=l29 lab=n2}
C {devices/lab_pin.sym} 300 530 0 0 {name=l30 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -200 -300 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -100 -300 0 0 {name=p3 lab=c}
C {devices/opin.sym} 0 -300 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 100 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 200 -300 0 0 {name=p6 lab=vss}
