v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins: overrides the latch pair} 60 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=up_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: follows the ring while it runs} 460 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=up_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=run_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=out_p}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {2 fins: follows the ring while it runs} 860 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=run}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=down_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {2 fins: overrides the latch pair} 1260 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=down_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=in_p}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {2 fins: overrides the latch pair} 60 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 200 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=in_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=up_n}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {2 fins: follows the ring while it runs} 460 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 200 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=up_n}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=run_b}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=out_n}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
T {2 fins: follows the ring while it runs} 860 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=out_n}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=run}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=down_n}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {2 fins: overrides the latch pair} 1260 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=down_n}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=in_n}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {1 fin: resolves a stopped edge} 60 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=out_n}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=out_p}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {1 fin: resolves a stopped edge} 460 380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 400 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=out_p}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=out_n}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=vss}
T {1 fin: resolves a stopped edge} 860 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=out_p}
C {devices/lab_pin.sym} 820 430 0 0 {name=l43 lab=out_n}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=vdd}
T {1 fin: resolves a stopped edge} 1260 380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 400 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=out_n}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=out_p}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
C {asap7/wcap.sym} 0 800 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 770 0 0 {name=l49 lab=out_p}
C {devices/lab_pin.sym} 0 830 0 0 {name=l50 lab=vss}
C {asap7/wcap.sym} 200 800 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 200 770 0 0 {name=l51 lab=out_n}
C {devices/lab_pin.sym} 200 830 0 0 {name=l52 lab=vss}
C {asap7/wcap.sym} 400 800 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 400 770 0 0 {name=l53 lab=up_p}
C {devices/lab_pin.sym} 400 830 0 0 {name=l54 lab=vss}
C {asap7/wcap.sym} 600 800 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 600 770 0 0 {name=l55 lab=down_p}
C {devices/lab_pin.sym} 600 830 0 0 {name=l56 lab=vss}
C {asap7/wcap.sym} 800 800 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} 800 770 0 0 {name=l57 lab=up_n}
C {devices/lab_pin.sym} 800 830 0 0 {name=l58 lab=vss}
C {asap7/wcap.sym} 1000 800 0 0 {name=C6 value=\{cwire\}}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l59 lab=down_n}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l60 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -100 -300 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 0 -300 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} 100 -300 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} 200 -300 0 0 {name=p5 lab=run}
C {devices/ipin.sym} 300 -300 0 0 {name=p6 lab=run_b}
C {devices/iopin.sym} 400 -300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 500 -300 0 0 {name=p8 lab=vss}
