v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 fin: input stage} 60 -60 0 0 0.2 0.2 {}
T {1 fin: input stage} 320 -60 0 0 0.2 0.2 {}
T {1 fin: input stage} 580 -60 0 0 0.2 0.2 {}
T {1 fin: clear stops the precharge} 840 -60 0 0 0.2 0.2 {}
T {1 fin: precharge} 1100 -60 0 0 0.2 0.2 {}
T {1 fin: evaluate} 1360 -60 0 0 0.2 0.2 {}
T {1 fin: evaluate} 60 160 0 0 0.2 0.2 {}
T {1 fin: clear holds y low} 320 160 0 0 0.2 0.2 {}
T {1 fin: output stage} 580 160 0 0 0.2 0.2 {}
T {1 fin: output stage} 840 160 0 0 0.2 0.2 {}
T {1 fin: output stage} 1100 160 0 0 0.2 0.2 {}
T {1 fin: output inverter} 1360 160 0 0 0.2 0.2 {}
T {1 fin: output inverter} 60 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=r}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=clr}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {asap7/pfet.sym} 1040 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=r}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {asap7/nfet.sym} 0 220 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 260 220 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 190 0 0 {name=l29 lab=y}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 lab=clr}
C {devices/lab_pin.sym} 280 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 520 220 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 190 0 0 {name=l33 lab=qb}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 540 250 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 540 220 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 780 220 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 190 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 800 250 0 0 {name=l39 lab=c}
C {devices/lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
C {asap7/nfet.sym} 1040 220 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l41 lab=c}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 lab=y}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
C {asap7/pfet.sym} 1300 220 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l45 lab=q}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
C {asap7/nfet.sym} 0 440 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 lab=q}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=qb}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
C {asap7/wcap.sym} 260 440 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 260 410 0 0 {name=l53 lab=a}
C {devices/lab_pin.sym} 260 470 0 0 {name=l54 lab=vss}
C {asap7/wcap.sym} 520 440 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 520 410 0 0 {name=l55 lab=x}
C {devices/lab_pin.sym} 520 470 0 0 {name=l56 lab=vss}
C {asap7/wcap.sym} 780 440 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 780 410 0 0 {name=l57 lab=r}
C {devices/lab_pin.sym} 780 470 0 0 {name=l58 lab=vss}
C {asap7/wcap.sym} 1040 440 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 1040 410 0 0 {name=l59 lab=y}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l60 lab=vss}
C {asap7/wcap.sym} 1300 440 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l61 lab=b}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l62 lab=vss}
C {asap7/wcap.sym} 0 660 0 0 {name=C6 value=\{cwire\}}
C {devices/lab_pin.sym} 0 630 0 0 {name=l63 lab=qb}
C {devices/lab_pin.sym} 0 690 0 0 {name=l64 lab=vss}
C {asap7/wcap.sym} 260 660 0 0 {name=C7 value=\{cwire\}}
C {devices/lab_pin.sym} 260 630 0 0 {name=l65 lab=c}
C {devices/lab_pin.sym} 260 690 0 0 {name=l66 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -100 -300 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=clr}
C {devices/opin.sym} 100 -300 0 0 {name=p4 lab=q}
C {devices/iopin.sym} 200 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 300 -300 0 0 {name=p6 lab=vss}
