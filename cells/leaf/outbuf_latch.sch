v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 fin: clocked inverter} 60 -60 0 0 0.2 0.2 {}
T {1 fin: open while ck is low} 320 -60 0 0 0.2 0.2 {}
T {1 fin: open while ck is low} 580 -60 0 0 0.2 0.2 {}
T {1 fin: clocked inverter} 840 -60 0 0 0.2 0.2 {}
T {1 fin: output inverter} 1100 -60 0 0 0.2 0.2 {}
T {1 fin: output inverter} 1360 -60 0 0 0.2 0.2 {}
T {1 fin: d is already low under clear} 60 160 0 0 0.2 0.2 {}
T {1 fin: clear inverter} 320 160 0 0 0.2 0.2 {}
T {1 fin: clear inverter} 580 160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=qb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=qb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=b}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 1040 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=q}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=qb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=qb}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 0 220 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=clrb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {asap7/pfet.sym} 260 220 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 190 0 0 {name=l29 lab=clrb}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=clr}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
C {asap7/nfet.sym} 520 220 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 190 0 0 {name=l33 lab=clrb}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 lab=clr}
C {devices/lab_pin.sym} 540 250 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {asap7/wcap.sym} 780 220 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 780 190 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 780 250 0 0 {name=l38 lab=vss}
C {asap7/wcap.sym} 1040 220 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l39 lab=qb}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l40 lab=vss}
C {asap7/wcap.sym} 1300 220 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l42 lab=vss}
C {asap7/wcap.sym} 0 440 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 0 410 0 0 {name=l43 lab=clrb}
C {devices/lab_pin.sym} 0 470 0 0 {name=l44 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -100 -300 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=ckb}
C {devices/ipin.sym} 100 -300 0 0 {name=p4 lab=clr}
C {devices/opin.sym} 200 -300 0 0 {name=p5 lab=q}
C {devices/iopin.sym} 300 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 400 -300 0 0 {name=p7 lab=vss}
