v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -900 -260 760 -260 {}
N -900 260 760 260 {}
C {devices/ipin.sym} -900 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -900 -420 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -900 -380 0 0 {name=p3 lab=ckb}
C {devices/ipin.sym} -900 -340 0 0 {name=p4 lab=clr}
C {devices/opin.sym} 760 0 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -900 -260 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -900 260 0 0 {name=p7 lab=vss}
C {asap7/pfet.sym} -740 -190 2 1 {name=N1 model=pmos_lvt l=20n nfin=6}
T {6 fins, at the rail: en stays off ckb} -710 -215 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -740 -130 2 1 {name=N2 model=pmos_lvt l=20n nfin=6}
T {6 fins: beats the keeper} -710 -155 0 0 0.16 0.16 {}
N -720 -220 -720 -260 {}
N -720 -190 -690 -190 {}
N -690 -190 -690 -260 {}
N -720 -130 -670 -130 {}
N -670 -130 -670 -260 {}
C {asap7/nfet.sym} -740 190 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
T {4 fins, at the rail: en stays off ck} -710 165 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -740 130 0 0 {name=N3 model=nmos_lvt l=20n nfin=4}
T {4 fins: beats the keeper} -710 105 0 0 0.16 0.16 {}
N -720 220 -720 260 {}
N -720 190 -690 190 {}
N -690 190 -690 260 {}
N -720 130 -670 130 {}
N -670 130 -670 260 {}
N -720 -100 -720 100 {}
N -820 -130 -820 130 {}
N -820 -130 -760 -130 {}
N -820 130 -760 130 {}
N -900 0 -820 0 {}
C {devices/lab_pin.sym} -760 -190 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} -760 190 0 0 {name=l2 lab=ck}
C {devices/lab_wire.sym} -720 -160 0 0 {name=l3 lab=a}
C {devices/lab_wire.sym} -720 160 0 0 {name=l4 lab=b}
C {asap7/pfet.sym} -540 -100 2 0 {name=N9 model=pmos_slvt l=40n nfin=2}
T {slvt, 40 nm: gain, yet written} -510 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} -540 100 0 1 {name=N10 model=nmos_slvt l=40n nfin=2}
T {slvt, 40 nm: as N9} -510 75 0 0 0.16 0.16 {}
N -560 -130 -560 -260 {}
N -560 130 -560 260 {}
N -560 -100 -590 -100 {}
N -590 -100 -590 -260 {}
N -560 100 -590 100 {}
N -590 100 -590 260 {}
N -520 -100 -520 100 {}
N -560 -70 -560 70 {}
C {asap7/pfet.sym} -320 -190 2 1 {name=N5 model=pmos_slvt l=20n nfin=4}
T {slvt, 4 fins: series clear} -290 -215 0 0 0.16 0.16 {}
C {asap7/pfet.sym} -320 -130 2 1 {name=N6 model=pmos_slvt l=20n nfin=4}
T {slvt, 4 fins: gain at mid-rail} -290 -155 0 0 0.16 0.16 {}
N -300 -220 -300 -260 {}
N -300 -190 -270 -190 {}
N -270 -190 -270 -260 {}
N -300 -130 -250 -130 {}
N -250 -130 -250 -260 {}
C {asap7/nfet.sym} -320 100 0 0 {name=N7 model=nmos_slvt l=20n nfin=2}
T {slvt, 2 fins: gain at mid-rail} -290 75 0 0 0.16 0.16 {}
N -300 130 -300 260 {}
N -300 100 -270 100 {}
N -270 100 -270 260 {}
C {asap7/nfet.sym} -200 100 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
T {1 fin: clear only} -170 75 0 0 0.16 0.16 {}
N -180 130 -180 260 {}
N -180 100 -150 100 {}
N -150 100 -150 260 {}
N -340 -130 -340 100 {}
N -300 -100 -300 70 {}
N -300 70 -180 70 {}
C {devices/lab_pin.sym} -340 -190 0 0 {name=l5 lab=clr}
C {devices/lab_pin.sym} -220 100 0 0 {name=l6 lab=clr}
C {devices/lab_wire.sym} -300 -160 0 0 {name=l7 lab=c}
N -720 0 -560 0 {}
N -560 0 -340 0 {}
C {devices/lab_wire.sym} -680 0 0 0 {name=l8 lab=m}
N -300 40 -520 40 {}
C {asap7/pfet.sym} 0 -90 3 0 {name=N12 model=pmos_lvt l=20n nfin=1}
T {1 fin: as N11} 40 -150 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 0 90 1 0 {name=N11 model=nmos_lvt l=20n nfin=1}
T {1 fin: light load on mb} 40 135 0 0 0.16 0.16 {}
N -30 -110 -30 110 {}
N 30 -110 30 110 {}
N 0 -110 0 -130 {}
C {devices/lab_pin.sym} 0 -130 3 0 {name=l9 lab=vdd}
N 0 110 0 130 {}
C {devices/lab_pin.sym} 0 130 1 0 {name=l10 lab=vss}
N 0 -70 0 -45 {}
C {devices/lab_pin.sym} 0 -45 1 0 {name=l11 lab=ck}
N 0 70 0 45 {}
C {devices/lab_pin.sym} 0 45 3 0 {name=l12 lab=ckb}
N -300 0 -30 0 {}
C {devices/lab_wire.sym} -180 0 0 0 {name=l13 lab=mb}
C {asap7/nfet.sym} 160 100 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
T {1 fin: clear against the keeper} 190 75 0 0 0.16 0.16 {}
N 180 130 180 260 {}
N 180 100 210 100 {}
N 210 100 210 260 {}
C {devices/lab_pin.sym} 140 100 0 0 {name=l14 lab=clr}
N 180 0 180 70 {}
C {asap7/pfet.sym} 380 -100 2 0 {name=N15 model=pmos_sram l=60n nfin=1}
T {sram, 60 nm: weakest keeper} 410 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 380 100 0 1 {name=N16 model=nmos_sram l=60n nfin=1}
T {sram, 60 nm: as N15} 410 75 0 0 0.16 0.16 {}
N 360 -130 360 -260 {}
N 360 130 360 260 {}
N 360 -100 330 -100 {}
N 330 -100 330 -260 {}
N 360 100 330 100 {}
N 330 100 330 260 {}
N 400 -100 400 100 {}
N 360 -70 360 70 {}
C {asap7/pfet.sym} 580 -100 2 1 {name=N13 model=pmos_lvt l=20n nfin=1}
T {1 fin: drives sample 2} 610 -125 0 0 0.16 0.16 {}
C {asap7/nfet.sym} 580 100 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
T {1 fin: as N13} 610 75 0 0 0.16 0.16 {}
N 600 -130 600 -260 {}
N 600 130 600 260 {}
N 600 -100 630 -100 {}
N 630 -100 630 -260 {}
N 600 100 630 100 {}
N 630 100 630 260 {}
N 560 -100 560 100 {}
N 600 -70 600 70 {}
N 30 0 180 0 {}
N 180 0 360 0 {}
N 360 0 560 0 {}
C {devices/lab_wire.sym} 60 0 0 0 {name=l15 lab=s}
N 600 40 400 40 {}
N 600 0 760 0 {}
C {asap7/wcap.sym} -820 400 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} -820 370 0 0 {name=l16 lab=a}
C {devices/lab_pin.sym} -820 430 0 0 {name=l17 lab=vss}
C {asap7/wcap.sym} -700 400 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} -700 370 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} -700 430 0 0 {name=l19 lab=vss}
C {asap7/wcap.sym} -580 400 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} -580 370 0 0 {name=l20 lab=m}
C {devices/lab_pin.sym} -580 430 0 0 {name=l21 lab=vss}
C {asap7/wcap.sym} -460 400 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} -460 370 0 0 {name=l22 lab=c}
C {devices/lab_pin.sym} -460 430 0 0 {name=l23 lab=vss}
C {asap7/wcap.sym} -340 400 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} -340 370 0 0 {name=l24 lab=mb}
C {devices/lab_pin.sym} -340 430 0 0 {name=l25 lab=vss}
C {asap7/wcap.sym} -220 400 0 0 {name=C6 value=\{cwire\}}
C {devices/lab_pin.sym} -220 370 0 0 {name=l26 lab=s}
C {devices/lab_pin.sym} -220 430 0 0 {name=l27 lab=vss}
