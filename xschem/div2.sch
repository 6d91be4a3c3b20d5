v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage, minimum} 370 -12 0 0 0.2 0.2 {}
T {clocked pull-up, minimum} 370 128 0 0 0.2 0.2 {}
T {input stage, minimum} 370 268 0 0 0.2 0.2 {}
T {precharge, a half period is ample} 890 -12 0 0 0.2 0.2 {}
T {fast evaluate keeps the qb glitch small} 890 128 0 0 0.2 0.2 {}
T {fast evaluate keeps the qb glitch small} 890 268 0 0 0.2 0.2 {}
T {drives feedback and q inverter} 1410 -12 0 0 0.2 0.2 {}
T {one-stage clk to qb fall} 1410 128 0 0 0.2 0.2 {}
T {one-stage clk to qb fall} 1410 268 0 0 0.2 0.2 {}
T {drives the 12 clock gates of div56} 1930 -12 0 0 0.2 0.2 {}
T {drives the 12 clock gates of div56} 1930 268 0 0 0.2 0.2 {}
N 0 -80 1810 -80 {lab=vdd}
N 0 360 1810 360 {lab=vss}
N 220 -80 220 -30 {lab=vdd}
N 220 0 250 0 {lab=vdd}
N 250 -80 250 0 {lab=vdd}
N 220 140 250 140 {lab=vdd}
N 220 310 220 360 {lab=vss}
N 220 280 250 280 {lab=vss}
N 250 280 250 360 {lab=vss}
N 740 -80 740 -30 {lab=vdd}
N 740 0 770 0 {lab=vdd}
N 770 -80 770 0 {lab=vdd}
N 740 140 770 140 {lab=vss}
N 740 310 740 360 {lab=vss}
N 740 280 770 280 {lab=vss}
N 770 280 770 360 {lab=vss}
N 1260 -80 1260 -30 {lab=vdd}
N 1260 0 1290 0 {lab=vdd}
N 1290 -80 1290 0 {lab=vdd}
N 1260 140 1290 140 {lab=vss}
N 1260 310 1260 360 {lab=vss}
N 1260 280 1290 280 {lab=vss}
N 1290 280 1290 360 {lab=vss}
N 1780 -80 1780 -30 {lab=vdd}
N 1780 0 1810 0 {lab=vdd}
N 1810 -80 1810 0 {lab=vdd}
N 1780 310 1780 360 {lab=vss}
N 1780 280 1810 280 {lab=vss}
N 1810 280 1810 360 {lab=vss}
N 220 170 220 180 {lab=#net1}
N 220 180 220 250 {lab=#net1}
N 220 180 300 180 {lab=#net1}
N 220 30 220 40 {lab=#net2}
N 220 40 220 110 {lab=#net2}
N 220 40 300 40 {lab=#net2}
N 740 30 740 40 {lab=#net3}
N 740 40 740 110 {lab=#net3}
N 740 40 820 40 {lab=#net3}
N 740 170 740 180 {lab=#net4}
N 740 180 740 250 {lab=#net4}
N 740 180 820 180 {lab=#net4}
N 1260 170 1260 180 {lab=#net5}
N 1260 180 1260 250 {lab=#net5}
N 1260 180 1340 180 {lab=#net5}
N 1260 30 1260 40 {lab=qb}
N 1260 40 1260 110 {lab=qb}
N 1260 40 1340 40 {lab=qb}
N 1780 30 1780 140 {lab=q}
N 1780 140 1780 250 {lab=q}
N 1780 140 1860 140 {lab=q}
N 0 140 180 140 {lab=clk}
N 640 0 700 0 {lab=clk}
N 640 280 700 280 {lab=clk}
N 1160 140 1220 140 {lab=clk}
N 140 0 180 0 {lab=qb}
N 140 280 180 280 {lab=qb}
N 300 180 620 180 {lab=#net1}
N 620 140 620 180 {lab=#net1}
N 620 140 700 140 {lab=#net1}
N 1200 0 1220 0 {lab=#net3}
N 1200 0 1200 40 {lab=#net3}
N 1200 40 1200 280 {lab=#net3}
N 1200 280 1220 280 {lab=#net3}
N 820 40 1200 40 {lab=#net3}
N 1720 0 1740 0 {lab=qb}
N 1720 0 1720 40 {lab=qb}
N 1720 40 1720 280 {lab=qb}
N 1720 280 1740 280 {lab=qb}
N 1340 40 1720 40 {lab=qb}
N 1720 -140 1720 0 {lab=qb}
N 1720 -140 2180 -140 {lab=qb}
N 1860 140 2180 140 {lab=q}
C {ipin.sym} 0 140 0 0 {name=p1 lab=clk}
C {opin.sym} 2180 140 0 0 {name=p2 lab=q}
C {opin.sym} 2180 -140 0 0 {name=p3 lab=qb}
C {iopin.sym} 0 -80 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 360 0 1 {name=p5 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=N1 model=pmos_rvt nfin=2}
C {sym/pfet.sym} 200 140 0 0 {name=N2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 250 140 0 1 {name=l1 lab=vdd}
C {sym/nfet.sym} 200 280 0 0 {name=N3 model=nmos_rvt nfin=2}
C {sym/pfet.sym} 720 0 0 0 {name=N4 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 720 140 0 0 {name=N5 model=nmos_rvt nfin=3}
C {lab_pin.sym} 770 140 0 1 {name=l2 lab=vss}
C {sym/nfet.sym} 720 280 0 0 {name=N6 model=nmos_rvt nfin=3}
C {sym/pfet.sym} 1240 0 0 0 {name=N7 model=pmos_rvt nfin=3}
C {sym/nfet.sym} 1240 140 0 0 {name=N8 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1290 140 0 1 {name=l3 lab=vss}
C {sym/nfet.sym} 1240 280 0 0 {name=N9 model=nmos_rvt nfin=3}
C {sym/pfet.sym} 1760 0 0 0 {name=N10 model=pmos_rvt nfin=4}
C {sym/nfet.sym} 1760 280 0 0 {name=N11 model=nmos_rvt nfin=3}
C {sym/cap.sym} 300 210 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 300 240 0 1 {name=l4 lab=vss}
C {sym/cap.sym} 300 70 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 300 100 0 1 {name=l5 lab=vss}
C {sym/cap.sym} 820 70 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 820 100 0 1 {name=l6 lab=vss}
C {sym/cap.sym} 820 210 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 820 240 0 1 {name=l7 lab=vss}
C {sym/cap.sym} 1340 210 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 1340 240 0 1 {name=l8 lab=vss}
C {sym/cap.sym} 1340 70 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 1340 100 0 1 {name=l9 lab=vss}
C {sym/cap.sym} 1860 170 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 1860 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 640 280 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 1160 140 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 140 0 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 140 280 0 0 {name=l15 lab=qb}
