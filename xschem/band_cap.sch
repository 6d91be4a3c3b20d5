v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=b0}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=b1}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=b2}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vss}
C {sym/cap.sym} 0 -200 0 0 {name=C1 value=\{1*5.1f*cscale\}}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=sw0}
T {1 unit} 40 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} -20 -110 0 0 {name=N1 model=nmos_lvt nfin=8}
C {lab_pin.sym} 0 -140 0 0 {name=l3 lab=sw0}
C {lab_pin.sym} -40 -110 0 0 {name=l4 lab=b0}
C {lab_pin.sym} 0 -80 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 0 -110 0 0 {name=l6 lab=vss}
T {fins scale with the unit, on-resistance a tenth of its reactance} 40 -120 0 0 0.2 0.2 {}
C {sym/cap.sym} 100 -40 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 100 -70 0 0 {name=l7 lab=sw0}
C {lab_pin.sym} 100 -10 0 0 {name=l8 lab=vss}
C {sym/cap.sym} 250 -200 0 0 {name=C2 value=\{2*5.1f*cscale\}}
C {lab_pin.sym} 250 -230 0 0 {name=l9 lab=node}
C {lab_pin.sym} 250 -170 0 0 {name=l10 lab=sw1}
T {2 units} 290 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 230 -110 0 0 {name=N2 model=nmos_lvt nfin=16}
C {lab_pin.sym} 250 -140 0 0 {name=l11 lab=sw1}
C {lab_pin.sym} 210 -110 0 0 {name=l12 lab=b1}
C {lab_pin.sym} 250 -80 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 250 -110 0 0 {name=l14 lab=vss}
C {sym/cap.sym} 350 -40 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 350 -70 0 0 {name=l15 lab=sw1}
C {lab_pin.sym} 350 -10 0 0 {name=l16 lab=vss}
C {sym/cap.sym} 500 -200 0 0 {name=C3 value=\{4*5.1f*cscale\}}
C {lab_pin.sym} 500 -230 0 0 {name=l17 lab=node}
C {lab_pin.sym} 500 -170 0 0 {name=l18 lab=sw2}
T {4 units} 540 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 480 -110 0 0 {name=N3 model=nmos_lvt nfin=32}
C {lab_pin.sym} 500 -140 0 0 {name=l19 lab=sw2}
C {lab_pin.sym} 460 -110 0 0 {name=l20 lab=b2}
C {lab_pin.sym} 500 -80 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 500 -110 0 0 {name=l22 lab=vss}
C {sym/cap.sym} 600 -40 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 600 -70 0 0 {name=l23 lab=sw2}
C {lab_pin.sym} 600 -10 0 0 {name=l24 lab=vss}
