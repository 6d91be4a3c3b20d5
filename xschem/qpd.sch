v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=i}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p3 lab=q}
C {ipin.sym} -400 160 0 0 {name=p4 lab=qb}
C {opin.sym} -400 200 0 0 {name=p5 lab=avg_x}
C {opin.sym} -400 240 0 0 {name=p6 lab=avg_xn}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=xn1}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=i}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {each clock drives one output-side and one rail-side device in each polarity, so all four see the same load and delay} -60 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 0 0 0 {name=N2 model=nmos_rvt nfin=16}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=xn1}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=q}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 400 0 0 0 {name=N3 model=nmos_rvt nfin=16}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=xn2}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 600 0 0 0 {name=N4 model=nmos_rvt nfin=16}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=xn2}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=N5 model=pmos_rvt nfin=16}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 820 -30 0 0 {name=l26 lab=xp1}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
T {16 fins keep the gate resistance small against 20k and the offset under mismatch near half a degree} 740 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1020 30 0 0 {name=l29 lab=xp1}
C {lab_pin.sym} 1020 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=q}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vdd}
C {sym/pfet.sym} 1200 0 0 0 {name=N7 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1220 30 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1220 -30 0 0 {name=l34 lab=xp2}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=i}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vdd}
C {sym/pfet.sym} 1400 0 0 0 {name=N8 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1420 30 0 0 {name=l37 lab=xp2}
C {lab_pin.sym} 1420 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 1420 0 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 0 260 0 0 {name=N9 model=nmos_rvt nfin=16}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=xb}
C {lab_pin.sym} 20 290 0 0 {name=l42 lab=yn1}
C {lab_pin.sym} -20 260 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 20 260 0 0 {name=l44 lab=vss}
C {sym/nfet.sym} 200 260 0 0 {name=N10 model=nmos_rvt nfin=16}
C {lab_pin.sym} 220 230 0 0 {name=l45 lab=yn1}
C {lab_pin.sym} 220 290 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 180 260 0 0 {name=l47 lab=i}
C {lab_pin.sym} 220 260 0 0 {name=l48 lab=vss}
C {sym/nfet.sym} 400 260 0 0 {name=N11 model=nmos_rvt nfin=16}
C {lab_pin.sym} 420 230 0 0 {name=l49 lab=xb}
C {lab_pin.sym} 420 290 0 0 {name=l50 lab=yn2}
C {lab_pin.sym} 380 260 0 0 {name=l51 lab=q}
C {lab_pin.sym} 420 260 0 0 {name=l52 lab=vss}
C {sym/nfet.sym} 600 260 0 0 {name=N12 model=nmos_rvt nfin=16}
C {lab_pin.sym} 620 230 0 0 {name=l53 lab=yn2}
C {lab_pin.sym} 620 290 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 580 260 0 0 {name=l55 lab=ib}
C {lab_pin.sym} 620 260 0 0 {name=l56 lab=vss}
C {sym/pfet.sym} 800 260 0 0 {name=N13 model=pmos_rvt nfin=16}
C {lab_pin.sym} 820 290 0 0 {name=l57 lab=xb}
C {lab_pin.sym} 820 230 0 0 {name=l58 lab=yp1}
C {lab_pin.sym} 780 260 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 820 260 0 0 {name=l60 lab=vdd}
C {sym/pfet.sym} 1000 260 0 0 {name=N14 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1020 290 0 0 {name=l61 lab=yp1}
C {lab_pin.sym} 1020 230 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 980 260 0 0 {name=l63 lab=ib}
C {lab_pin.sym} 1020 260 0 0 {name=l64 lab=vdd}
C {sym/pfet.sym} 1200 260 0 0 {name=N15 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1220 290 0 0 {name=l65 lab=xb}
C {lab_pin.sym} 1220 230 0 0 {name=l66 lab=yp2}
C {lab_pin.sym} 1180 260 0 0 {name=l67 lab=q}
C {lab_pin.sym} 1220 260 0 0 {name=l68 lab=vdd}
C {sym/pfet.sym} 1400 260 0 0 {name=N16 model=pmos_rvt nfin=16}
C {lab_pin.sym} 1420 290 0 0 {name=l69 lab=yp2}
C {lab_pin.sym} 1420 230 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l71 lab=i}
C {lab_pin.sym} 1420 260 0 0 {name=l72 lab=vdd}
C {sym/res.sym} 0 520 0 0 {name=R1 value=\{20k*rscale\}}
C {lab_pin.sym} 0 490 0 0 {name=l73 lab=x}
C {lab_pin.sym} 0 550 0 0 {name=l74 lab=mx}
T {first section 2 ns} -60 570 0 0 0.2 0.2 {}
C {sym/cap.sym} 200 520 0 0 {name=C1 value=\{100f*cscale\}}
C {lab_pin.sym} 200 490 0 0 {name=l75 lab=mx}
C {lab_pin.sym} 200 550 0 0 {name=l76 lab=vss}
C {sym/res.sym} 400 520 0 0 {name=R2 value=\{30k*rscale\}}
C {lab_pin.sym} 400 490 0 0 {name=l77 lab=mx}
C {lab_pin.sym} 400 550 0 0 {name=l78 lab=avg_x}
T {second section 1.8 ns, larger R to load the first lightly} 340 570 0 0 0.2 0.2 {}
C {sym/cap.sym} 600 520 0 0 {name=C2 value=\{60f*cscale\}}
C {lab_pin.sym} 600 490 0 0 {name=l79 lab=avg_x}
C {lab_pin.sym} 600 550 0 0 {name=l80 lab=vss}
C {sym/res.sym} 800 520 0 0 {name=R3 value=\{20k*rscale\}}
C {lab_pin.sym} 800 490 0 0 {name=l81 lab=xb}
C {lab_pin.sym} 800 550 0 0 {name=l82 lab=mxn}
C {sym/cap.sym} 1000 520 0 0 {name=C3 value=\{100f*cscale\}}
C {lab_pin.sym} 1000 490 0 0 {name=l83 lab=mxn}
C {lab_pin.sym} 1000 550 0 0 {name=l84 lab=vss}
C {sym/res.sym} 1200 520 0 0 {name=R4 value=\{30k*rscale\}}
C {lab_pin.sym} 1200 490 0 0 {name=l85 lab=mxn}
C {lab_pin.sym} 1200 550 0 0 {name=l86 lab=avg_xn}
C {sym/cap.sym} 1400 520 0 0 {name=C4 value=\{60f*cscale\}}
C {lab_pin.sym} 1400 490 0 0 {name=l87 lab=avg_xn}
C {lab_pin.sym} 1400 550 0 0 {name=l88 lab=vss}
C {sym/cap.sym} 0 780 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 0 750 0 0 {name=l89 lab=x}
C {lab_pin.sym} 0 810 0 0 {name=l90 lab=vss}
C {sym/cap.sym} 200 780 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 200 750 0 0 {name=l91 lab=xb}
C {lab_pin.sym} 200 810 0 0 {name=l92 lab=vss}
C {sym/cap.sym} 400 780 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 400 750 0 0 {name=l93 lab=xn1}
C {lab_pin.sym} 400 810 0 0 {name=l94 lab=vss}
C {sym/cap.sym} 600 780 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 600 750 0 0 {name=l95 lab=xn2}
C {lab_pin.sym} 600 810 0 0 {name=l96 lab=vss}
C {sym/cap.sym} 800 780 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 800 750 0 0 {name=l97 lab=xp1}
C {lab_pin.sym} 800 810 0 0 {name=l98 lab=vss}
C {sym/cap.sym} 1000 780 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 1000 750 0 0 {name=l99 lab=xp2}
C {lab_pin.sym} 1000 810 0 0 {name=l100 lab=vss}
C {sym/cap.sym} 1200 780 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 1200 750 0 0 {name=l101 lab=yn1}
C {lab_pin.sym} 1200 810 0 0 {name=l102 lab=vss}
C {sym/cap.sym} 1400 780 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 1400 750 0 0 {name=l103 lab=yn2}
C {lab_pin.sym} 1400 810 0 0 {name=l104 lab=vss}
C {sym/cap.sym} 0 1040 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 0 1010 0 0 {name=l105 lab=yp1}
C {lab_pin.sym} 0 1070 0 0 {name=l106 lab=vss}
C {sym/cap.sym} 200 1040 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 200 1010 0 0 {name=l107 lab=yp2}
C {lab_pin.sym} 200 1070 0 0 {name=l108 lab=vss}
C {sym/cap.sym} 400 1040 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 400 1010 0 0 {name=l109 lab=mx}
C {lab_pin.sym} 400 1070 0 0 {name=l110 lab=vss}
C {sym/cap.sym} 600 1040 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 600 1010 0 0 {name=l111 lab=mxn}
C {lab_pin.sym} 600 1070 0 0 {name=l112 lab=vss}
