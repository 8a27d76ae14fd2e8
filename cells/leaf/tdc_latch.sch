v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -780 -260 240 -260 {}
N -780 260 240 260 {}
C {devices/ipin.sym} -780 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -780 -420 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -780 -380 0 0 {name=p3 lab=en_b}
C {devices/opin.sym} 240 0 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -780 -260 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -780 260 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} -620 -190 2 1 {name=N1 model=pmos_lvt l=20n nfin=1}
T {1 fin: light load on the ring} -590 -215 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -620 -130 2 1 {name=N2 model=pmos_lvt l=20n nfin=2}
T {2 fins: overturns the keeper with offsets at ff} -590 -155 0 0 0.16 0.16 {}
N -600 -220 -600 -260 {}
N -600 -190 -570 -190 {}
N -570 -190 -570 -260 {}
N -600 -130 -550 -130 {}
N -550 -130 -550 -260 {}
C {asap7/nfet.sym} -620 190 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
T {1 fin: light load on the ring} -590 165 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -620 130 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
T {2 fins: as N2} -590 105 0 0 0.16 0.16 {}
N -600 220 -600 260 {}
N -600 190 -570 190 {}
N -570 190 -570 260 {}
N -600 130 -550 130 {}
N -550 130 -550 260 {}
N -600 -100 -600 100 {}
N -700 -190 -700 190 {}
N -700 -190 -640 -190 {}
N -700 190 -640 190 {}
C {devices/lab_pin.sym} -640 -130 0 0 {name=l1 lab=en_b}
C {devices/lab_pin.sym} -640 130 0 0 {name=l2 lab=en}
N -780 0 -700 0 {}
C {devices/lab_wire.sym} -600 -160 0 0 {name=l3 lab=up}
C {devices/lab_wire.sym} -600 160 0 0 {name=l4 lab=down}
C {asap7/pfet.sym} -460 -100 2 0 {name=N8 model=pmos_lvt l=250n nfin=1}
T {250 nm: weak keeper, loses every write} -430 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -460 100 0 1 {name=N7 model=nmos_lvt l=250n nfin=1}
T {250 nm: as N8} -430 75 0 0 0.16 0.16 {}
N -480 -130 -480 -260 {}
N -480 130 -480 260 {}
N -480 -100 -510 -100 {}
N -510 -100 -510 -260 {}
N -480 100 -510 100 {}
N -510 100 -510 260 {}
N -440 -100 -440 100 {}
N -480 -70 -480 70 {}
C {asap7/pfet.sym} -300 -100 2 1 {name=N6 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives the logic input} -270 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -300 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
T {2 fins: drives the logic input} -270 75 0 0 0.16 0.16 {}
N -280 -130 -280 -260 {}
N -280 -100 -250 -100 {}
N -250 -100 -250 -260 {}
N -280 130 -280 260 {}
N -280 100 -250 100 {}
N -250 100 -250 260 {}
N -320 -100 -320 100 {}
N -280 -70 -280 70 {}
N -600 0 -480 0 {}
N -480 0 -320 0 {}
C {devices/lab_wire.sym} -560 0 0 0 {name=l5 lab=store}
N -280 40 -440 40 {}
N -280 0 240 0 {}
C {asap7/wcap.sym} -700 400 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} -700 370 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} -700 430 0 0 {name=l7 lab=vss}
C {asap7/wcap.sym} -580 400 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} -580 370 0 0 {name=l8 lab=store}
C {devices/lab_pin.sym} -580 430 0 0 {name=l9 lab=vss}
C {asap7/wcap.sym} -460 400 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} -460 370 0 0 {name=l10 lab=up}
C {devices/lab_pin.sym} -460 430 0 0 {name=l11 lab=vss}
C {asap7/wcap.sym} -340 400 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} -340 370 0 0 {name=l12 lab=down}
C {devices/lab_pin.sym} -340 430 0 0 {name=l13 lab=vss}
