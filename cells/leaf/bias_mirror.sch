v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 fin: 5 uA unit of the output mirror} 60 -60 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=pb}
C {devices/opin.sym} -100 -300 0 0 {name=p2 lab=ibias}
C {devices/iopin.sym} 0 -300 0 0 {name=p3 lab=vdd}
