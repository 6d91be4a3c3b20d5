v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {opin.sym} -200 40 0 0 {name=p2 lab=q}
C {opin.sym} -200 80 0 0 {name=p3 lab=qb}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sym/pfet.sym} 100 0 0 0 {name=N1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 30 0 0 {name=l1 lab=stack1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
T {input stage, minimum} 160 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 360 0 0 0 {name=N2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=sample}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=stack1}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {clocked pull-up, minimum} 420 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 0 0 0 {name=N3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=sample}
C {lab_pin.sym} 600 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 640 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l12 lab=vss}
T {input stage, minimum} 680 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 880 0 0 0 {name=N4 model=pmos_rvt nfin=2}
C {lab_pin.sym} 900 30 0 0 {name=l13 lab=precharge}
C {lab_pin.sym} 860 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 900 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l16 lab=vdd}
T {precharge, a half period is ample} 940 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1140 0 0 0 {name=N5 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1160 -30 0 0 {name=l17 lab=precharge}
C {lab_pin.sym} 1120 0 0 0 {name=l18 lab=sample}
C {lab_pin.sym} 1160 30 0 0 {name=l19 lab=stack2}
C {lab_pin.sym} 1160 0 0 0 {name=l20 lab=vss}
T {fast evaluate keeps the qb glitch small} 1200 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1400 0 0 0 {name=N6 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 lab=stack2}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1420 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=vss}
T {fast evaluate keeps the qb glitch small} 1460 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 200 0 0 {name=N7 model=pmos_rvt nfin=3}
C {lab_pin.sym} 120 230 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=precharge}
C {lab_pin.sym} 120 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 120 200 0 0 {name=l28 lab=vdd}
T {drives feedback and q inverter} 160 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 360 200 0 0 {name=N8 model=nmos_rvt nfin=3}
C {lab_pin.sym} 380 170 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 380 230 0 0 {name=l31 lab=stack3}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
T {one-stage clk to qb fall} 420 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 200 0 0 {name=N9 model=nmos_rvt nfin=3}
C {lab_pin.sym} 640 170 0 0 {name=l33 lab=stack3}
C {lab_pin.sym} 600 200 0 0 {name=l34 lab=precharge}
C {lab_pin.sym} 640 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 640 200 0 0 {name=l36 lab=vss}
T {one-stage clk to qb fall} 680 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 880 200 0 0 {name=N10 model=pmos_rvt nfin=4}
C {lab_pin.sym} 900 230 0 0 {name=l37 lab=q}
C {lab_pin.sym} 860 200 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 900 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 900 200 0 0 {name=l40 lab=vdd}
T {drives the 12 clock gates of div56} 940 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1140 200 0 0 {name=N11 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1160 170 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1120 200 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1160 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1160 200 0 0 {name=l44 lab=vss}
T {drives the 12 clock gates of div56} 1200 140 0 0 0.2 0.2 {}
C {sym/cap.sym} 100 500 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 100 470 0 0 {name=l45 lab=sample}
C {lab_pin.sym} 100 530 0 0 {name=l46 lab=vss}
C {sym/cap.sym} 220 500 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=stack1}
C {lab_pin.sym} 220 530 0 0 {name=l48 lab=vss}
C {sym/cap.sym} 340 500 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 340 470 0 0 {name=l49 lab=precharge}
C {lab_pin.sym} 340 530 0 0 {name=l50 lab=vss}
C {sym/cap.sym} 460 500 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 460 470 0 0 {name=l51 lab=stack2}
C {lab_pin.sym} 460 530 0 0 {name=l52 lab=vss}
C {sym/cap.sym} 580 500 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 580 470 0 0 {name=l53 lab=stack3}
C {lab_pin.sym} 580 530 0 0 {name=l54 lab=vss}
C {sym/cap.sym} 700 500 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 700 470 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 700 530 0 0 {name=l56 lab=vss}
C {sym/cap.sym} 820 500 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 820 470 0 0 {name=l57 lab=q}
C {lab_pin.sym} 820 530 0 0 {name=l58 lab=vss}
