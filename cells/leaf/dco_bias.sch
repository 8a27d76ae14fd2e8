v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -100 -400 0 0 {name=p2 lab=tail}
C {devices/iopin.sym} 0 -400 0 0 {name=p3 lab=vss}
T {2 fins: takes the 20 uA bias} 60 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {640 times N1: tail 65 mV at tt} 460 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=1280}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {holds the tail through each edge} 840 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=C1 value=\{4e-12*cscale\}}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
