v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=in_a}
C {devices/ipin.sym} -100 -400 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} 0 -400 0 0 {name=p3 lab=out_a}
C {devices/opin.sym} 100 -400 0 0 {name=p4 lab=out_b}
C {devices/iopin.sym} 200 -400 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} 300 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 400 -400 0 0 {name=p7 lab=vss}
T {264 fins: top band 4.5 GHz at ss} 60 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=40n nfin=264}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in_a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {160 fins: ck_p duty 48.7 to 52% over corners} 60 -170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -150 0 0 {name=N2 model=pmos_lvt l=40n nfin=160}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=out_a}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=in_a}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
T {264 fins: matches N1} 460 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=40n nfin=264}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=out_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=in_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {160 fins: matches N2} 460 -170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 -150 0 0 {name=N4 model=pmos_lvt l=40n nfin=160}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l13 lab=out_b}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l14 lab=in_b}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l16 lab=vdd}
T {96 fins: holds a and b apart} 60 280 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 300 0 0 {name=N5 model=nmos_lvt l=40n nfin=96}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=out_a}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=out_b}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {96 fins: holds a and b apart} 60 130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 150 0 0 {name=N6 model=pmos_lvt l=40n nfin=96}
C {devices/lab_pin.sym} 20 120 0 0 {name=l21 lab=out_a}
C {devices/lab_pin.sym} -20 150 0 0 {name=l22 lab=out_b}
C {devices/lab_pin.sym} 20 180 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 150 0 0 {name=l24 lab=vdd}
T {matches N5} 460 280 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 300 0 0 {name=N7 model=nmos_lvt l=40n nfin=96}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=out_b}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=out_a}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
T {matches N6} 460 130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 150 0 0 {name=N8 model=pmos_lvt l=40n nfin=96}
C {devices/lab_pin.sym} 420 120 0 0 {name=l29 lab=out_b}
C {devices/lab_pin.sym} 380 150 0 0 {name=l30 lab=out_a}
C {devices/lab_pin.sym} 420 180 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 150 0 0 {name=l32 lab=vdd}
C {asap7/wcap.sym} 800 0 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l33 lab=out_a}
C {devices/lab_pin.sym} 800 30 0 0 {name=l34 lab=vss}
C {asap7/wcap.sym} 900 0 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l35 lab=out_b}
C {devices/lab_pin.sym} 900 30 0 0 {name=l36 lab=vss}
