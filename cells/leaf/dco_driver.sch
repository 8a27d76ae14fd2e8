v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=band}
C {devices/opin.sym} -100 -400 0 0 {name=p2 lab=line}
C {devices/iopin.sym} 0 -400 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 -400 0 0 {name=p4 lab=vss}
T {8 fins: one sixteenth of the output stage} 60 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=inverted}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=band}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {8 fins: matches N1} 60 -170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -150 0 0 {name=N2 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l5 lab=inverted}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=band}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
T {128 fins: holds the line as AC ground} 460 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=line}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=inverted}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {128 fins: matches N3} 460 -170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 -150 0 0 {name=N4 model=pmos_lvt l=20n nfin=128}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l13 lab=line}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l14 lab=inverted}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l16 lab=vdd}
C {asap7/wcap.sym} 800 0 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 lab=inverted}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
C {asap7/wcap.sym} 900 0 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 lab=line}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 lab=vss}
