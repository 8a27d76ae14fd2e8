v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -620 -260 240 -260 {}
N -620 260 240 260 {}
C {devices/ipin.sym} -620 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -620 -420 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -620 -380 0 0 {name=p3 lab=ckb}
C {devices/ipin.sym} -620 -340 0 0 {name=p4 lab=clr}
C {devices/opin.sym} 240 0 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -620 -260 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -620 260 0 0 {name=p7 lab=vss}
N -620 0 -510 0 {}
C {asap7/pfet.sym} -480 -90 3 0 {name=N2 model=pmos_lvt l=20n nfin=1}
T {1 fin: driven by an inverter} -440 -150 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -480 90 1 0 {name=N1 model=nmos_lvt l=20n nfin=1}
T {1 fin: as N2} -440 135 0 0 0.16 0.16 {}
N -510 -110 -510 110 {}
N -450 -110 -450 110 {}
N -480 -110 -480 -130 {}
C {devices/lab_pin.sym} -480 -130 3 0 {name=l1 lab=vdd}
N -480 110 -480 130 {}
C {devices/lab_pin.sym} -480 130 1 0 {name=l2 lab=vss}
N -480 -70 -480 -45 {}
C {devices/lab_pin.sym} -480 -45 1 0 {name=l3 lab=ckb}
N -480 70 -480 45 {}
C {devices/lab_pin.sym} -480 45 3 0 {name=l4 lab=ck}
C {asap7/pfet.sym} -300 -100 2 0 {name=N7 model=pmos_sram l=60n nfin=1}
T {sram, 60 nm: weakest keeper} -270 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -300 100 0 1 {name=N8 model=nmos_sram l=60n nfin=1}
T {sram, 60 nm: as N7} -270 75 0 0 0.16 0.16 {}
N -320 -130 -320 -260 {}
N -320 130 -320 260 {}
N -320 -100 -350 -100 {}
N -350 -100 -350 -260 {}
N -320 100 -350 100 {}
N -350 100 -350 260 {}
N -280 -100 -280 100 {}
N -320 -70 -320 70 {}
C {asap7/pfet.sym} -120 -190 2 1 {name=N3 model=pmos_lvt l=20n nfin=2}
T {2 fins: clear in series} -90 -215 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -120 -130 2 1 {name=N4 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives the gate latch} -90 -155 0 0 0.16 0.16 {}
N -100 -220 -100 -260 {}
N -100 -190 -70 -190 {}
N -70 -190 -70 -260 {}
N -100 -130 -50 -130 {}
N -50 -130 -50 -260 {}
C {asap7/nfet.sym} -120 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
T {1 fin: drives the gate latch} -90 75 0 0 0.16 0.16 {}
N -100 130 -100 260 {}
N -100 100 -70 100 {}
N -70 100 -70 260 {}
C {asap7/nfet.sym} 0 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
T {1 fin: clear only} 30 160 0 0 0.16 0.16 {}
N 20 130 20 260 {}
N 20 100 50 100 {}
N 50 100 50 260 {}
N -140 -130 -140 100 {}
N -100 -100 -100 70 {}
N -100 70 20 70 {}
C {devices/lab_pin.sym} -140 -190 0 0 {name=l5 lab=clr}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=clr}
C {devices/lab_wire.sym} -100 -160 0 0 {name=l7 lab=c}
N -450 0 -320 0 {}
N -320 0 -140 0 {}
C {devices/lab_wire.sym} -400 0 0 0 {name=l8 lab=y}
N -100 40 -280 40 {}
N -100 0 240 0 {}
C {asap7/wcap.sym} -540 400 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} -540 370 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} -540 430 0 0 {name=l10 lab=vss}
C {asap7/wcap.sym} -420 400 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} -420 370 0 0 {name=l11 lab=c}
C {devices/lab_pin.sym} -420 430 0 0 {name=l12 lab=vss}
