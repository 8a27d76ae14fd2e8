v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 fins: rise matched to fall} 30 -185 0 0 0.2 0.2 {}
T {8 fins: input load of the logic} 30 60 0 0 0.2 0.2 {}
T {12 fins: the line rises late} 310 -185 0 0 0.2 0.2 {}
T {64 fins: the line falls early} 310 60 0 0 0.2 0.2 {}
T {4 fins: as the n device} 870 -185 0 0 0.2 0.2 {}
T {4 fins: an eighth of the output} 870 60 0 0 0.2 0.2 {}
T {40 fins: rise matched to fall} 1150 -185 0 0 0.2 0.2 {}
T {32 fins: a quarter of the line's varactor fins} 1150 60 0 0 0.2 0.2 {}
T {508 fins: stage 2 loaded as on line 7} 610 -185 0 0 0.2 0.2 {}
T {508 fins: stage 2 loaded as on line 7} 610 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -120 -50 0 0 {name=p1 lab=band}
C {devices/opin.sym} 1300 -50 0 0 {name=p2 lab=line}
C {devices/iopin.sym} -120 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -120 100 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -120 2 1 {name=N1 model=pmos_lvt l=20n nfin=10}
C {asap7/nfet.sym} 0 20 0 0 {name=N2 model=nmos_lvt l=20n nfin=8}
C {asap7/pfet.sym} 280 -120 2 1 {name=N3 model=pmos_lvt l=20n nfin=12}
C {asap7/nfet.sym} 280 20 0 0 {name=N4 model=nmos_lvt l=20n nfin=64}
C {asap7/pfet.sym} 840 -120 2 1 {name=N5 model=pmos_lvt l=20n nfin=4}
C {asap7/nfet.sym} 840 20 0 0 {name=N6 model=nmos_lvt l=20n nfin=4}
C {asap7/pfet.sym} 1120 -120 2 1 {name=N7 model=pmos_lvt l=20n nfin=40}
C {asap7/nfet.sym} 1120 20 0 0 {name=N8 model=nmos_lvt l=20n nfin=32}
C {asap7/pfet.sym} 560 -120 2 1 {name=N9 model=pmos_lvt l=20n nfin=508}
C {asap7/nfet.sym} 560 20 0 0 {name=N10 model=nmos_lvt l=20n nfin=508}
C {devices/lab_wire.sym} 200 -50 0 0 {name=l1 lab=stage1}
C {devices/lab_wire.sym} 480 -50 0 0 {name=l2 lab=stage2}
C {devices/lab_wire.sym} 1040 -50 0 0 {name=l3 lab=stage3}
C {asap7/wcap.sym} 130 20 0 0 {name=C1 value=\{cwire\}}
C {asap7/wcap.sym} 410 20 0 0 {name=C2 value=\{cwire\}}
C {asap7/wcap.sym} 970 20 0 0 {name=C3 value=\{cwire\}}
N -120 -200 1300 -200 {lab=vdd}
N -120 100 1300 100 {lab=vss}
N 20 -150 20 -200 {lab=vdd}
N 20 50 20 100 {lab=vss}
N 20 -120 50 -120 {lab=vdd}
N 50 -120 50 -200 {lab=vdd}
N 20 20 50 20 {lab=vss}
N 50 20 50 100 {lab=vss}
N -20 -120 -20 20 {lab=band}
N 20 -90 20 -10 {lab=stage1}
N 300 -150 300 -200 {lab=vdd}
N 300 50 300 100 {lab=vss}
N 300 -120 330 -120 {lab=vdd}
N 330 -120 330 -200 {lab=vdd}
N 300 20 330 20 {lab=vss}
N 330 20 330 100 {lab=vss}
N 260 -120 260 20 {lab=stage1}
N 300 -90 300 -10 {lab=stage2}
N 860 -150 860 -200 {lab=vdd}
N 860 50 860 100 {lab=vss}
N 860 -120 890 -120 {lab=vdd}
N 890 -120 890 -200 {lab=vdd}
N 860 20 890 20 {lab=vss}
N 890 20 890 100 {lab=vss}
N 820 -120 820 20 {lab=stage2}
N 860 -90 860 -10 {lab=stage3}
N 1140 -150 1140 -200 {lab=vdd}
N 1140 50 1140 100 {lab=vss}
N 1140 -120 1170 -120 {lab=vdd}
N 1170 -120 1170 -200 {lab=vdd}
N 1140 20 1170 20 {lab=vss}
N 1170 20 1170 100 {lab=vss}
N 1100 -120 1100 20 {lab=stage3}
N 1140 -90 1140 -10 {lab=line}
N -120 -50 -20 -50 {lab=band}
N 20 -50 260 -50 {lab=stage1}
N 860 -50 1100 -50 {lab=stage3}
N 1140 -50 1300 -50 {lab=line}
N 580 -150 580 -200 {lab=vdd}
N 580 50 580 100 {lab=vss}
N 580 -90 600 -90 {lab=vdd}
N 580 -120 600 -120 {lab=vdd}
N 600 -90 600 -200 {lab=vdd}
N 580 -10 600 -10 {lab=vss}
N 580 20 600 20 {lab=vss}
N 600 -10 600 100 {lab=vss}
N 540 -120 540 20 {lab=stage2}
N 300 -50 540 -50 {lab=stage2}
N 540 -50 820 -50 {lab=stage2}
N 130 -10 130 -50 {lab=stage1}
N 130 50 130 100 {lab=vss}
N 410 -10 410 -50 {lab=stage2}
N 410 50 410 100 {lab=vss}
N 970 -10 970 -50 {lab=stage3}
N 970 50 970 100 {lab=vss}
