v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins: stacked pull-down} 60 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 fins: stacked pull-down} 460 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {1 fin: one logic load} 860 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {1 fin: one logic load} 1260 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {asap7/wcap.sym} 0 400 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 lab=vss}
C {asap7/wcap.sym} 200 400 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 200 370 0 0 {name=l19 lab=mid}
C {devices/lab_pin.sym} 200 430 0 0 {name=l20 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -100 -300 0 0 {name=p2 lab=b}
C {devices/opin.sym} 0 -300 0 0 {name=p3 lab=y}
C {devices/iopin.sym} 100 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 200 -300 0 0 {name=p5 lab=vss}
