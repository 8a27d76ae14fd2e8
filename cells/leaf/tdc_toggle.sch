v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins: stacked p side beats the keeper} 60 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=up}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: stacked p side beats the keeper} 460 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=up}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=m}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {1 fin: open while clk is low} 860 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=clk_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=down}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {1 fin: master input} 1260 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=down}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {1 fin: drives the slave gate} 60 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=m_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=m}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {1 fin: drives the slave gate} 460 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 200 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=m}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=m_b}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=vdd}
T {250 nm: weak keeper, short ripple} 860 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N7 model=nmos_lvt l=250n nfin=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l25 lab=m}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 lab=m_b}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {250 nm: weak keeper, short ripple} 1260 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 200 0 0 {name=N8 model=pmos_lvt l=250n nfin=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=m_b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=m}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vdd}
T {2 fins: fast slave write, short ripple} 60 380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=m_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=q_b}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {2 fins: fast slave write, short ripple} 460 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 400 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 370 0 0 {name=l37 lab=m_b}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=clk_b}
C {devices/lab_pin.sym} 420 430 0 0 {name=l39 lab=q_b}
C {devices/lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
T {1 fin: next stage clock} 860 380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 400 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=q}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=q_b}
C {devices/lab_pin.sym} 820 430 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=vss}
T {1 fin: next stage clock} 1260 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 400 0 0 {name=N12 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=q_b}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 lab=q}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=vdd}
T {250 nm: weak keeper, short ripple} 60 580 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=N13 model=nmos_lvt l=250n nfin=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=q_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {250 nm: weak keeper, short ripple} 460 580 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 600 0 0 {name=N14 model=pmos_lvt l=250n nfin=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=q}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=q_b}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
C {asap7/wcap.sym} 0 800 0 0 {name=C1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 770 0 0 {name=l57 lab=q}
C {devices/lab_pin.sym} 0 830 0 0 {name=l58 lab=vss}
C {asap7/wcap.sym} 200 800 0 0 {name=C2 value=\{cwire\}}
C {devices/lab_pin.sym} 200 770 0 0 {name=l59 lab=q_b}
C {devices/lab_pin.sym} 200 830 0 0 {name=l60 lab=vss}
C {asap7/wcap.sym} 400 800 0 0 {name=C3 value=\{cwire\}}
C {devices/lab_pin.sym} 400 770 0 0 {name=l61 lab=m}
C {devices/lab_pin.sym} 400 830 0 0 {name=l62 lab=vss}
C {asap7/wcap.sym} 600 800 0 0 {name=C4 value=\{cwire\}}
C {devices/lab_pin.sym} 600 770 0 0 {name=l63 lab=m_b}
C {devices/lab_pin.sym} 600 830 0 0 {name=l64 lab=vss}
C {asap7/wcap.sym} 800 800 0 0 {name=C5 value=\{cwire\}}
C {devices/lab_pin.sym} 800 770 0 0 {name=l65 lab=up}
C {devices/lab_pin.sym} 800 830 0 0 {name=l66 lab=vss}
C {asap7/wcap.sym} 1000 800 0 0 {name=C6 value=\{cwire\}}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l67 lab=down}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l68 lab=vss}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -100 -300 0 0 {name=p2 lab=clk_b}
C {devices/opin.sym} 0 -300 0 0 {name=p3 lab=q}
C {devices/opin.sym} 100 -300 0 0 {name=p4 lab=q_b}
C {devices/iopin.sym} 200 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 300 -300 0 0 {name=p6 lab=vss}
