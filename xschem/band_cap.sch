v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 -220 0 1 {name=p1 lab=node}
C {ipin.sym} -480 -70 0 0 {name=p2 lab=b0}
C {ipin.sym} -480 -20 0 0 {name=p3 lab=b1}
C {ipin.sym} -480 10 0 0 {name=p4 lab=b2}
C {iopin.sym} -480 40 0 1 {name=p5 lab=vss}
N -480 -220 0 -220 {lab=node}
N -480 40 0 40 {lab=vss}
N 0 40 70 40 {lab=vss}
C {sym/cap.sym} 0 -160 0 0 {name=C1 value=\{1*5.1f*cscale\}}
T {1 unit} 15 -152 0 0 0.2 0.2 {}
N 0 -220 0 -190 {lab=node}
C {sym/nfet.sym} -20 -70 0 0 {name=N1 model=nmos_lvt nfin=8}
T {fins scale with the unit, on-resistance a tenth of its reactance} -430 -100 0 0 0.2 0.2 {}
N 0 -130 0 -115 {lab=sw0}
N 0 -115 0 -100 {lab=sw0}
N 0 -70 0 -40 {lab=vss}
N 0 -40 0 40 {lab=vss}
C {sym/cap.sym} 70 -85 0 0 {name=C4 value=\{cwire\}}
N 0 -115 70 -115 {lab=sw0}
N 70 -55 70 40 {lab=vss}
N -480 -70 -40 -70 {lab=b0}
N 0 -220 260 -220 {lab=node}
N 70 40 260 40 {lab=vss}
N 260 40 330 40 {lab=vss}
C {sym/cap.sym} 260 -160 0 0 {name=C2 value=\{2*5.1f*cscale\}}
T {2 units} 275 -152 0 0 0.2 0.2 {}
N 260 -220 260 -190 {lab=node}
C {sym/nfet.sym} 240 -70 0 0 {name=N2 model=nmos_lvt nfin=16}
N 260 -130 260 -115 {lab=sw1}
N 260 -115 260 -100 {lab=sw1}
N 260 -70 260 -40 {lab=vss}
N 260 -40 260 40 {lab=vss}
C {sym/cap.sym} 330 -85 0 0 {name=C5 value=\{cwire\}}
N 260 -115 330 -115 {lab=sw1}
N 330 -55 330 40 {lab=vss}
N 220 -70 200 -70 {lab=b1}
N 200 -70 200 -20 {lab=b1}
N 200 -20 -480 -20 {lab=b1}
N 260 -220 520 -220 {lab=node}
N 330 40 520 40 {lab=vss}
N 520 40 590 40 {lab=vss}
C {sym/cap.sym} 520 -160 0 0 {name=C3 value=\{4*5.1f*cscale\}}
T {4 units} 535 -152 0 0 0.2 0.2 {}
N 520 -220 520 -190 {lab=node}
C {sym/nfet.sym} 500 -70 0 0 {name=N3 model=nmos_lvt nfin=32}
N 520 -130 520 -115 {lab=sw2}
N 520 -115 520 -100 {lab=sw2}
N 520 -70 520 -40 {lab=vss}
N 520 -40 520 40 {lab=vss}
C {sym/cap.sym} 590 -85 0 0 {name=C6 value=\{cwire\}}
N 520 -115 590 -115 {lab=sw2}
N 590 -55 590 40 {lab=vss}
N 480 -70 460 -70 {lab=b2}
N 460 -70 460 10 {lab=b2}
N 460 10 -480 10 {lab=b2}
