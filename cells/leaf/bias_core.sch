v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins: 5 uA a fin, moderate inversion} 60 -60 0 0 0.2 0.2 {}
T {32 fins: wide ratio dilutes drain-voltage effects} 320 -60 0 0 0.2 0.2 {}
T {12.4k: 10 uA from the gate-source difference} 560 -60 0 0 0.2 0.2 {}
T {2 fins: matches N4, 10 uA branch} 840 -60 0 0 0.2 0.2 {}
T {2 fins: diode reference of the output mirror} 1100 -60 0 0 0.2 0.2 {}
T {1 fin: only pulls pb to vdd when off} 1360 -60 0 0 0.2 0.2 {}
T {1 fin: holds nb low when off} 60 160 0 0 0.2 0.2 {}
T {1 fin: enable inverter} 320 160 0 0 0.2 0.2 {}
T {1 fin: enable inverter} 580 160 0 0 0.2 0.2 {}
T {long, 1 fin: keeps the start-up threshold low} 840 160 0 0 0.2 0.2 {}
T {long, 1 fin: nb gate on top, so no node floats} 1100 160 0 0 0.2 0.2 {}
T {2 fins: releases start-up well below nb} 1360 160 0 0 0.2 0.2 {}
T {1 fin: no start-up when disabled} 60 380 0 0 0.2 0.2 {}
T {1 fin: start-up current from pb into nb} 320 380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=32}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=ns}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {devices/res.sym} 520 0 0 0 {name=R1 value=\{12.4k*rscale\} footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=ns}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 lab=vss}
C {asap7/pfet.sym} 780 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 lab=pb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l14 lab=vdd}
C {asap7/pfet.sym} 1040 0 0 0 {name=N4 model=pmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 lab=pb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l18 lab=vdd}
C {asap7/pfet.sym} 1300 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 lab=pb}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l22 lab=vdd}
C {asap7/nfet.sym} 0 220 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l24 lab=enb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l26 lab=vss}
C {asap7/pfet.sym} 260 220 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 190 0 0 {name=l27 lab=enb}
C {devices/lab_pin.sym} 240 220 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 280 250 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 280 220 0 0 {name=l30 lab=vdd}
C {asap7/nfet.sym} 520 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 190 0 0 {name=l31 lab=enb}
C {devices/lab_pin.sym} 500 220 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 540 250 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 540 220 0 0 {name=l34 lab=vss}
C {asap7/pfet.sym} 780 220 0 0 {name=N9 model=pmos_lvt l=100n nfin=1}
C {devices/lab_pin.sym} 800 190 0 0 {name=l35 lab=stack}
C {devices/lab_pin.sym} 760 220 0 0 {name=l36 lab=nb}
C {devices/lab_pin.sym} 800 250 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 800 220 0 0 {name=l38 lab=vdd}
C {asap7/pfet.sym} 1040 220 0 0 {name=N10 model=pmos_lvt l=100n nfin=1}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l39 lab=kick}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l40 lab=enb}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l41 lab=stack}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l42 lab=vdd}
C {asap7/nfet.sym} 1300 220 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l43 lab=kick}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l44 lab=nb}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l46 lab=vss}
C {asap7/nfet.sym} 0 440 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l47 lab=kick}
C {devices/lab_pin.sym} -20 440 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l50 lab=vss}
C {asap7/nfet.sym} 260 440 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 410 0 0 {name=l51 lab=pb}
C {devices/lab_pin.sym} 240 440 0 0 {name=l52 lab=kick}
C {devices/lab_pin.sym} 280 470 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 280 440 0 0 {name=l54 lab=vss}
C {asap7/wcap.sym} 520 440 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 520 410 0 0 {name=l55 lab=nb}
C {devices/lab_pin.sym} 520 470 0 0 {name=l56 lab=vss}
C {asap7/wcap.sym} 780 440 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 780 410 0 0 {name=l57 lab=ns}
C {devices/lab_pin.sym} 780 470 0 0 {name=l58 lab=vss}
C {asap7/wcap.sym} 1040 440 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 1040 410 0 0 {name=l59 lab=enb}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l60 lab=vss}
C {asap7/wcap.sym} 1300 440 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l61 lab=stack}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l62 lab=vss}
C {asap7/wcap.sym} 0 660 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} 0 630 0 0 {name=l63 lab=kick}
C {devices/lab_pin.sym} 0 690 0 0 {name=l64 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=en}
C {devices/opin.sym} -100 -300 0 0 {name=p2 lab=pb}
C {devices/iopin.sym} 0 -300 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 -300 0 0 {name=p4 lab=vss}
