v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -780 -260 240 -260 {}
N -780 260 240 260 {}
C {devices/ipin.sym} -780 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -780 -420 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -780 -380 0 0 {name=p3 lab=ckb}
C {devices/ipin.sym} -780 -340 0 0 {name=p4 lab=clr}
C {devices/opin.sym} 240 0 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -780 -260 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -780 260 0 0 {name=p7 lab=vss}
C {asap7/pfet.sym} -620 -190 2 1 {name=N1 model=pmos_lvt l=20n nfin=2}
T {2 fins: beats the keeper} -590 -215 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -620 -130 2 1 {name=N2 model=pmos_lvt l=20n nfin=2}
T {2 fins: as N1} -590 -155 0 0 0.16 0.16 {}
N -600 -220 -600 -260 {}
N -600 -190 -570 -190 {}
N -570 -190 -570 -260 {}
N -600 -130 -550 -130 {}
N -550 -130 -550 -260 {}
C {asap7/nfet.sym} -620 190 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
T {1 fin: beats the keeper} -590 165 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -620 130 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
T {1 fin: as N4} -590 105 0 0 0.16 0.16 {}
N -600 220 -600 260 {}
N -600 190 -570 190 {}
N -570 190 -570 260 {}
N -600 130 -550 130 {}
N -550 130 -550 260 {}
N -600 -100 -600 100 {}
N -700 -190 -700 190 {}
N -700 -190 -640 -190 {}
N -700 190 -640 190 {}
C {devices/lab_pin.sym} -640 -130 0 0 {name=l1 lab=ck}
C {devices/lab_pin.sym} -640 130 0 0 {name=l2 lab=ckb}
N -780 0 -700 0 {}
C {devices/lab_wire.sym} -600 -160 0 0 {name=l3 lab=a}
C {devices/lab_wire.sym} -600 160 0 0 {name=l4 lab=b}
C {asap7/pfet.sym} -460 -100 2 0 {name=N9 model=pmos_sram l=60n nfin=1}
T {sram, 60 nm: qb writes at ss} -430 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -460 100 0 1 {name=N10 model=nmos_sram l=60n nfin=1}
T {sram, 60 nm: as N9} -430 75 0 0 0.16 0.16 {}
N -480 -130 -480 -260 {}
N -480 130 -480 260 {}
N -480 -100 -510 -100 {}
N -510 -100 -510 -260 {}
N -480 100 -510 100 {}
N -510 100 -510 260 {}
N -440 -100 -440 100 {}
N -480 -70 -480 70 {}
C {asap7/pfet.sym} -300 -190 2 1 {name=N5 model=pmos_lvt l=20n nfin=2}
T {2 fins: clear in series} -270 -215 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -300 -130 2 1 {name=N6 model=pmos_lvt l=20n nfin=2}
T {2 fins: gate rises in ck low} -270 -155 0 0 0.16 0.16 {}
N -280 -220 -280 -260 {}
N -280 -190 -250 -190 {}
N -250 -190 -250 -260 {}
N -280 -130 -230 -130 {}
N -230 -130 -230 -260 {}
C {asap7/nfet.sym} -300 100 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
T {1 fin: closes the gate} -270 75 0 0 0.16 0.16 {}
N -280 130 -280 260 {}
N -280 100 -250 100 {}
N -250 100 -250 260 {}
C {asap7/nfet.sym} -180 100 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
T {1 fin: clear only} -150 160 0 0 0.16 0.16 {}
N -160 130 -160 260 {}
N -160 100 -130 100 {}
N -130 100 -130 260 {}
N -320 -130 -320 100 {}
N -280 -100 -280 70 {}
N -280 70 -160 70 {}
C {devices/lab_pin.sym} -320 -190 0 0 {name=l5 lab=clr}
C {devices/lab_pin.sym} -200 100 0 0 {name=l6 lab=clr}
C {devices/lab_wire.sym} -280 -160 0 0 {name=l7 lab=c}
N -600 0 -480 0 {}
N -480 0 -320 0 {}
C {devices/lab_wire.sym} -560 0 0 0 {name=l8 lab=qb}
N -280 40 -440 40 {}
N -280 0 240 0 {}
C {asap7/wcap.sym} -700 400 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} -700 370 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} -700 430 0 0 {name=l10 lab=vss}
C {asap7/wcap.sym} -580 400 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} -580 370 0 0 {name=l11 lab=qb}
C {devices/lab_pin.sym} -580 430 0 0 {name=l12 lab=vss}
C {asap7/wcap.sym} -460 400 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} -460 370 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} -460 430 0 0 {name=l14 lab=vss}
C {asap7/wcap.sym} -340 400 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} -340 370 0 0 {name=l15 lab=c}
C {devices/lab_pin.sym} -340 430 0 0 {name=l16 lab=vss}
