v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6 fins: drives sixteen ring switches} 60 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {6 fins: drives sixteen ring switches} 460 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {asap7/wcap.sym} 0 200 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -100 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -300 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 -300 0 0 {name=p4 lab=vss}
