v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=node}
C {devices/ipin.sym} -100 -400 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} 0 -400 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} 100 -400 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} 200 -400 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} 300 -400 0 0 {name=p6 lab=band4}
C {devices/ipin.sym} 400 -400 0 0 {name=p7 lab=band5}
C {devices/ipin.sym} 500 -400 0 0 {name=p8 lab=band6}
C {devices/ipin.sym} 600 -400 0 0 {name=p9 lab=band7}
C {devices/ipin.sym} 700 -400 0 0 {name=p10 lab=unit0}
C {devices/ipin.sym} 800 -400 0 0 {name=p11 lab=unit1}
C {devices/ipin.sym} 900 -400 0 0 {name=p12 lab=unit2}
C {devices/ipin.sym} 1000 -400 0 0 {name=p13 lab=unit3}
C {devices/ipin.sym} 1100 -400 0 0 {name=p14 lab=unit4}
C {devices/ipin.sym} 1200 -400 0 0 {name=p15 lab=unit5}
C {devices/ipin.sym} 1300 -400 0 0 {name=p16 lab=unit6}
C {devices/ipin.sym} 1400 -400 0 0 {name=p17 lab=unit7}
C {devices/iopin.sym} 1500 -400 0 0 {name=p18 lab=vss}
T {16 fins at 55n: band LSB, 0.5% at 4 GHz} 60 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=55n nfin=16}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=band0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=node}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=band0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {32 fins: binary} 460 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=55n nfin=32}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=band1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=node}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=band1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {64 fins: binary} 860 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=55n nfin=64}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=band2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=node}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=band2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {128 fins: binary} 1260 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=55n nfin=128}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=band3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=node}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=band3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {256 fins: binary} 60 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=55n nfin=256}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=band4}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=node}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=band4}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {512 fins: binary} 460 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 200 0 0 {name=N6 model=nmos_lvt l=55n nfin=512}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=band5}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=node}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=band5}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
T {1024 fins: binary} 860 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N7 model=nmos_lvt l=55n nfin=1024}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=band6}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=node}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=band6}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {2048 fins: binary} 1260 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N8 model=nmos_lvt l=55n nfin=2048}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=band7}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=node}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=band7}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {12 fins: fine LSB 0.6 to 0.7 MHz at 4 GHz} 60 480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 500 0 0 {name=N9 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=unit0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 lab=node}
C {devices/lab_pin.sym} 20 530 0 0 {name=l35 lab=unit0}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 lab=vss}
T {matches the first unit} 460 480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 500 0 0 {name=N10 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 420 470 0 0 {name=l37 lab=unit1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l38 lab=node}
C {devices/lab_pin.sym} 420 530 0 0 {name=l39 lab=unit1}
C {devices/lab_pin.sym} 420 500 0 0 {name=l40 lab=vss}
T {matches the first unit} 860 480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 500 0 0 {name=N11 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 820 470 0 0 {name=l41 lab=unit2}
C {devices/lab_pin.sym} 780 500 0 0 {name=l42 lab=node}
C {devices/lab_pin.sym} 820 530 0 0 {name=l43 lab=unit2}
C {devices/lab_pin.sym} 820 500 0 0 {name=l44 lab=vss}
T {matches the first unit} 1260 480 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 500 0 0 {name=N12 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l45 lab=unit3}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l46 lab=node}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l47 lab=unit3}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l48 lab=vss}
T {matches the first unit} 60 680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 700 0 0 {name=N13 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 20 670 0 0 {name=l49 lab=unit4}
C {devices/lab_pin.sym} -20 700 0 0 {name=l50 lab=node}
C {devices/lab_pin.sym} 20 730 0 0 {name=l51 lab=unit4}
C {devices/lab_pin.sym} 20 700 0 0 {name=l52 lab=vss}
T {matches the first unit} 460 680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 700 0 0 {name=N14 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 420 670 0 0 {name=l53 lab=unit5}
C {devices/lab_pin.sym} 380 700 0 0 {name=l54 lab=node}
C {devices/lab_pin.sym} 420 730 0 0 {name=l55 lab=unit5}
C {devices/lab_pin.sym} 420 700 0 0 {name=l56 lab=vss}
T {matches the first unit} 860 680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 700 0 0 {name=N15 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 820 670 0 0 {name=l57 lab=unit6}
C {devices/lab_pin.sym} 780 700 0 0 {name=l58 lab=node}
C {devices/lab_pin.sym} 820 730 0 0 {name=l59 lab=unit6}
C {devices/lab_pin.sym} 820 700 0 0 {name=l60 lab=vss}
T {matches the first unit} 1260 680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 700 0 0 {name=N16 model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l61 lab=unit7}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l62 lab=node}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l63 lab=unit7}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l64 lab=vss}
