v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {60 nm: pulse near 40 ps at tt} 60 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {60 nm: pulse near 40 ps at tt} 460 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {60 nm: pulse near 40 ps at tt} 860 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=d2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {60 nm: pulse near 40 ps at tt} 1260 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=N4 model=pmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=d2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {60 nm: pulse near 40 ps at tt} 60 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=late}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=d2}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {60 nm: pulse near 40 ps at tt} 460 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 200 0 0 {name=N6 model=pmos_lvt l=60n nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=d2}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=late}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
T {2 fins: stacked pull-down} 860 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=pulse_b}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=mid}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {2 fins: stacked pull-down} 1260 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=mid}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=late}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {1 fin: one logic load} 60 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=in}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=pulse_b}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {1 fin: one logic load} 460 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 400 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=late}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=pulse_b}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
C {asap7/wcap.sym} 0 600 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 570 0 0 {name=l41 lab=d1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l42 lab=vss}
C {asap7/wcap.sym} 200 600 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 200 570 0 0 {name=l43 lab=d2}
C {devices/lab_pin.sym} 200 630 0 0 {name=l44 lab=vss}
C {asap7/wcap.sym} 400 600 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 400 570 0 0 {name=l45 lab=late}
C {devices/lab_pin.sym} 400 630 0 0 {name=l46 lab=vss}
C {asap7/wcap.sym} 600 600 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 600 570 0 0 {name=l47 lab=pulse_b}
C {devices/lab_pin.sym} 600 630 0 0 {name=l48 lab=vss}
C {asap7/wcap.sym} 800 600 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} 800 570 0 0 {name=l49 lab=mid}
C {devices/lab_pin.sym} 800 630 0 0 {name=l50 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -100 -300 0 0 {name=p2 lab=pulse_b}
C {devices/opin.sym} 0 -300 0 0 {name=p3 lab=late}
C {devices/iopin.sym} 100 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 200 -300 0 0 {name=p5 lab=vss}
