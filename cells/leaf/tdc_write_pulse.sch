v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -780 -260 620 -260 {}
N -780 260 620 260 {}
C {devices/ipin.sym} -780 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 620 0 0 0 {name=p2 lab=pulse_b}
C {devices/opin.sym} 620 80 0 0 {name=p3 lab=tap}
C {devices/iopin.sym} -780 -260 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -780 260 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} -620 -100 2 1 {name=N2 model=pmos_lvt l=100n nfin=1}
T {100 nm: pulse near 50 ps at ff} -590 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -620 100 0 0 {name=N1 model=nmos_lvt l=100n nfin=1}
T {100 nm: as N2} -590 75 0 0 0.16 0.16 {}
N -600 -130 -600 -260 {}
N -600 -100 -570 -100 {}
N -570 -100 -570 -260 {}
N -600 130 -600 260 {}
N -600 100 -570 100 {}
N -570 100 -570 260 {}
N -640 -100 -640 100 {}
N -600 -70 -600 70 {}
C {asap7/pfet.sym} -460 -100 2 1 {name=N4 model=pmos_lvt l=100n nfin=1}
T {100 nm: as N2} -430 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -460 100 0 0 {name=N3 model=nmos_lvt l=100n nfin=1}
T {100 nm: as N2} -430 75 0 0 0.16 0.16 {}
N -440 -130 -440 -260 {}
N -440 -100 -410 -100 {}
N -410 -100 -410 -260 {}
N -440 130 -440 260 {}
N -440 100 -410 100 {}
N -410 100 -410 260 {}
N -480 -100 -480 100 {}
N -440 -70 -440 70 {}
C {asap7/pfet.sym} -300 -100 2 1 {name=N6 model=pmos_lvt l=100n nfin=1}
T {100 nm: as N2} -270 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -300 100 0 0 {name=N5 model=nmos_lvt l=100n nfin=1}
T {100 nm: as N2} -270 75 0 0 0.16 0.16 {}
N -280 -130 -280 -260 {}
N -280 -100 -250 -100 {}
N -250 -100 -250 -260 {}
N -280 130 -280 260 {}
N -280 100 -250 100 {}
N -250 100 -250 260 {}
N -320 -100 -320 100 {}
N -280 -70 -280 70 {}
N -780 0 -640 0 {}
N -600 0 -480 0 {}
N -440 0 -320 0 {}
N -280 0 20 0 {}
C {devices/lab_wire.sym} -540 0 0 0 {name=l1 lab=tap}
C {devices/lab_wire.sym} -380 0 0 0 {name=l2 lab=d2}
C {devices/lab_wire.sym} -100 0 0 0 {name=l3 lab=late}
C {asap7/pfet.sym} 60 -160 2 1 {name=N7 model=pmos_lvt l=20n nfin=1}
T {1 fin: one logic load} 90 -185 0 0 0.16 0.16 {}
C {asap7/pfet.sym} 180 -160 2 1 {name=N8 model=pmos_lvt l=20n nfin=1}
T {1 fin: as N7} 210 -185 0 0 0.16 0.16 {}
N 80 -190 80 -260 {}
N 80 -160 110 -160 {}
N 110 -160 110 -260 {}
N 200 -190 200 -260 {}
N 200 -160 230 -160 {}
N 230 -160 230 -260 {}
N 80 -130 80 -100 {}
N 200 -130 200 -100 {}
N 80 -100 200 -100 {}
N 200 -100 200 40 {}
C {asap7/nfet.sym} 180 70 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
T {2 fins: stacked pull-down} 210 45 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 180 160 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
T {2 fins: as N9} 210 135 0 0 0.16 0.16 {}
N 200 70 230 70 {}
N 230 70 230 260 {}
N 200 100 200 130 {}
N 200 190 200 260 {}
N 200 160 230 160 {}
C {devices/lab_wire.sym} 200 115 0 0 {name=l4 lab=mid}
C {devices/lab_pin.sym} 160 -160 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 160 70 0 0 {name=l6 lab=in}
N 20 -160 20 160 {}
N 20 -160 40 -160 {}
N 20 160 160 160 {}
N 200 0 620 0 {}
C {asap7/wcap.sym} -700 400 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} -700 370 0 0 {name=l8 lab=tap}
C {devices/lab_pin.sym} -700 430 0 0 {name=l9 lab=vss}
C {asap7/wcap.sym} -580 400 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} -580 370 0 0 {name=l10 lab=d2}
C {devices/lab_pin.sym} -580 430 0 0 {name=l11 lab=vss}
C {asap7/wcap.sym} -460 400 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} -460 370 0 0 {name=l12 lab=late}
C {devices/lab_pin.sym} -460 430 0 0 {name=l13 lab=vss}
C {asap7/wcap.sym} -340 400 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} -340 370 0 0 {name=l14 lab=pulse_b}
C {devices/lab_pin.sym} -340 430 0 0 {name=l15 lab=vss}
C {asap7/wcap.sym} -220 400 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} -220 370 0 0 {name=l16 lab=mid}
C {devices/lab_pin.sym} -220 430 0 0 {name=l17 lab=vss}
