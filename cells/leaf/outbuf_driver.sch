v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins: ck on top, the late input} 60 -60 0 0 0.2 0.2 {}
T {2 fins: series pair of the NAND} 320 -60 0 0 0.2 0.2 {}
T {2 fins: NAND pull-up} 580 -60 0 0 0.2 0.2 {}
T {2 fins: NAND pull-up} 840 -60 0 0 0.2 0.2 {}
T {3 fins: first taper stage} 1100 -60 0 0 0.2 0.2 {}
T {4 fins: first taper stage} 1360 -60 0 0 0.2 0.2 {}
T {8 fins: second taper stage} 60 160 0 0 0.2 0.2 {}
T {10 fins: second taper stage} 320 160 0 0 0.2 0.2 {}
T {32 fins: 40 fF sampler load} 580 160 0 0 0.2 0.2 {}
T {44 fins: rise matched to fall} 840 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nand}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=m}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=nand}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {asap7/pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=nand}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=gate}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {asap7/nfet.sym} 1040 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=stage1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=nand}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {asap7/pfet.sym} 1300 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=stage1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=nand}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 0 220 0 0 {name=N7 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=stage2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=stage1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
C {asap7/pfet.sym} 260 220 0 0 {name=N8 model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 280 190 0 0 {name=l29 lab=stage2}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=stage1}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
C {asap7/nfet.sym} 520 220 0 0 {name=N9 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 540 190 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 lab=stage2}
C {devices/lab_pin.sym} 540 250 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {asap7/pfet.sym} 780 220 0 0 {name=N10 model=pmos_lvt l=20n nfin=44}
C {devices/lab_pin.sym} 800 190 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 lab=stage2}
C {devices/lab_pin.sym} 800 250 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
C {asap7/wcap.sym} 1040 220 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l41 lab=nand}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l42 lab=vss}
C {asap7/wcap.sym} 1300 220 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l43 lab=m}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l44 lab=vss}
C {asap7/wcap.sym} 0 440 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 0 410 0 0 {name=l45 lab=stage1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l46 lab=vss}
C {asap7/wcap.sym} 260 440 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 260 410 0 0 {name=l47 lab=stage2}
C {devices/lab_pin.sym} 260 470 0 0 {name=l48 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -100 -300 0 0 {name=p2 lab=gate}
C {devices/opin.sym} 0 -300 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 100 -300 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 200 -300 0 0 {name=p5 lab=vss}
