v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins: stacked pull-down} 60 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=mid_a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins: stacked pull-down} 460 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=mid_a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=a2}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {2 fins: stacked pull-down} 860 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=b1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=mid_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {2 fins: stacked pull-down} 1260 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=mid_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=b2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {2 fins: stacked pull-up} 60 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=a1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=top}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {2 fins: stacked pull-up} 460 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 200 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=a2}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=top}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
T {2 fins: stacked pull-up} 860 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=top}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=y}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vdd}
T {2 fins: stacked pull-up} 1260 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=top}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=b2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=y}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vdd}
C {asap7/wcap.sym} 0 600 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 570 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 0 630 0 0 {name=l34 lab=vss}
C {asap7/wcap.sym} 200 600 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 200 570 0 0 {name=l35 lab=mid_a}
C {devices/lab_pin.sym} 200 630 0 0 {name=l36 lab=vss}
C {asap7/wcap.sym} 400 600 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 400 570 0 0 {name=l37 lab=mid_b}
C {devices/lab_pin.sym} 400 630 0 0 {name=l38 lab=vss}
C {asap7/wcap.sym} 600 600 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 600 570 0 0 {name=l39 lab=top}
C {devices/lab_pin.sym} 600 630 0 0 {name=l40 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=a1}
C {devices/ipin.sym} -100 -300 0 0 {name=p2 lab=a2}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} 100 -300 0 0 {name=p4 lab=b2}
C {devices/opin.sym} 200 -300 0 0 {name=p5 lab=y}
C {devices/iopin.sym} 300 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 400 -300 0 0 {name=p7 lab=vss}
