v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 fins: drives a fanout near four} 40 40 0 0 0.2 0.2 {}
T {4 fins: equal rise and fall} 340 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {asap7/wcap.sym} 0 500 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 470 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 0 530 0 0 {name=l10 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -100 -300 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=vss}
