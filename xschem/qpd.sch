v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -160 -260 -160 {lab=i}
N -300 -120 -260 -120 {lab=ib}
N -300 -80 -260 -80 {lab=q}
N -300 -40 -260 -40 {lab=qb}
N -40 -320 -60 -320 {lab=q}
N -40 -200 -60 -200 {lab=ib}
N -40 0 -60 0 {lab=i}
N -40 120 -60 120 {lab=q}
N 0 -320 20 -320 {lab=vdd}
N 0 -200 20 -200 {lab=vdd}
N 0 0 20 0 {lab=vss}
N 0 120 20 120 {lab=vss}
N 0 -350 0 -400 {lab=vdd}
N 0 150 0 220 {lab=vss}
N 0 -290 0 -260 {lab=}
N 0 -260 0 -230 {lab=}
N 0 -260 80 -260 {lab=}
N 80 -200 80 -190 {lab=vss}
N 0 30 0 60 {lab=}
N 0 60 0 90 {lab=}
N 0 60 80 60 {lab=}
N 80 120 80 130 {lab=vss}
N 0 -170 0 -100 {lab=x}
N 0 -100 0 -30 {lab=x}
N 180 -320 160 -320 {lab=qb}
N 180 -200 160 -200 {lab=i}
N 180 0 160 0 {lab=ib}
N 180 120 160 120 {lab=qb}
N 220 -320 240 -320 {lab=vdd}
N 220 -200 240 -200 {lab=vdd}
N 220 0 240 0 {lab=vss}
N 220 120 240 120 {lab=vss}
N 220 -350 220 -400 {lab=vdd}
N 220 150 220 220 {lab=vss}
N 220 -290 220 -260 {lab=}
N 220 -260 220 -230 {lab=}
N 220 -260 300 -260 {lab=}
N 300 -200 300 -190 {lab=vss}
N 220 30 220 60 {lab=}
N 220 60 220 90 {lab=}
N 220 60 300 60 {lab=}
N 300 120 300 130 {lab=vss}
N 220 -170 220 -100 {lab=x}
N 220 -100 220 -30 {lab=x}
N 0 -100 220 -100 {lab=x}
N 220 -100 380 -100 {lab=x}
N -300 -400 220 -400 {lab=vdd}
N -300 220 880 220 {lab=vss}
N 380 -100 450 -100 {lab=x}
N 380 -40 380 220 {lab=vss}
N 510 -100 560 -100 {lab=mx}
N 560 -100 680 -100 {lab=mx}
N 560 -40 560 220 {lab=vss}
N 680 -40 680 220 {lab=vss}
N 680 -100 770 -100 {lab=mx}
N 830 -100 880 -100 {lab=avg_x}
N 880 -100 1080 -100 {lab=avg_x}
N 880 -40 880 220 {lab=vss}
N -40 380 -60 380 {lab=ib}
N -40 500 -60 500 {lab=qb}
N -40 700 -60 700 {lab=qb}
N -40 820 -60 820 {lab=i}
N 0 380 20 380 {lab=vdd}
N 0 500 20 500 {lab=vdd}
N 0 700 20 700 {lab=vss}
N 0 820 20 820 {lab=vss}
N 0 350 0 300 {lab=vdd}
N 0 850 0 920 {lab=vss}
N 0 410 0 440 {lab=}
N 0 440 0 470 {lab=}
N 0 440 80 440 {lab=}
N 80 500 80 510 {lab=vss}
N 0 730 0 760 {lab=}
N 0 760 0 790 {lab=}
N 0 760 80 760 {lab=}
N 80 820 80 830 {lab=vss}
N 0 530 0 600 {lab=xb}
N 0 600 0 670 {lab=xb}
N 180 380 160 380 {lab=i}
N 180 500 160 500 {lab=q}
N 180 700 160 700 {lab=q}
N 180 820 160 820 {lab=ib}
N 220 380 240 380 {lab=vdd}
N 220 500 240 500 {lab=vdd}
N 220 700 240 700 {lab=vss}
N 220 820 240 820 {lab=vss}
N 220 350 220 300 {lab=vdd}
N 220 850 220 920 {lab=vss}
N 220 410 220 440 {lab=}
N 220 440 220 470 {lab=}
N 220 440 300 440 {lab=}
N 300 500 300 510 {lab=vss}
N 220 730 220 760 {lab=}
N 220 760 220 790 {lab=}
N 220 760 300 760 {lab=}
N 300 820 300 830 {lab=vss}
N 220 530 220 600 {lab=xb}
N 220 600 220 670 {lab=xb}
N 0 600 220 600 {lab=xb}
N 220 600 380 600 {lab=xb}
N -220 300 220 300 {lab=vdd}
N -220 920 880 920 {lab=vss}
N 380 600 450 600 {lab=xb}
N 380 660 380 920 {lab=vss}
N 510 600 560 600 {lab=mxn}
N 560 600 680 600 {lab=mxn}
N 560 660 560 920 {lab=vss}
N 680 660 680 920 {lab=vss}
N 680 600 770 600 {lab=mxn}
N 830 600 880 600 {lab=avg_xn}
N 880 600 1080 600 {lab=avg_xn}
N 880 660 880 920 {lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=i}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=ib}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=q}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -400 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 220 0 1 {name=p8 lab=vss}
C {opin.sym} 1080 -100 0 0 {name=p5 lab=avg_x}
C {opin.sym} 1080 600 0 0 {name=p6 lab=avg_xn}
C {sym/nfet.sym} -20 0 0 0 {name=N1 model=nmos_rvt nfin=16}
C {sym/nfet.sym} -20 120 0 0 {name=N2 model=nmos_rvt nfin=16}
C {sym/nfet.sym} 200 0 0 0 {name=N3 model=nmos_rvt nfin=16}
C {sym/nfet.sym} 200 120 0 0 {name=N4 model=nmos_rvt nfin=16}
C {sym/pfet.sym} -20 -200 0 0 {name=N5 model=pmos_rvt nfin=16}
C {sym/pfet.sym} -20 -320 0 0 {name=N6 model=pmos_rvt nfin=16}
C {sym/pfet.sym} 200 -200 0 0 {name=N7 model=pmos_rvt nfin=16}
C {sym/pfet.sym} 200 -320 0 0 {name=N8 model=pmos_rvt nfin=16}
C {sym/nfet.sym} -20 700 0 0 {name=N9 model=nmos_rvt nfin=16}
C {sym/nfet.sym} -20 820 0 0 {name=N10 model=nmos_rvt nfin=16}
C {sym/nfet.sym} 200 700 0 0 {name=N11 model=nmos_rvt nfin=16}
C {sym/nfet.sym} 200 820 0 0 {name=N12 model=nmos_rvt nfin=16}
C {sym/pfet.sym} -20 500 0 0 {name=N13 model=pmos_rvt nfin=16}
C {sym/pfet.sym} -20 380 0 0 {name=N14 model=pmos_rvt nfin=16}
C {sym/pfet.sym} 200 500 0 0 {name=N15 model=pmos_rvt nfin=16}
C {sym/pfet.sym} 200 380 0 0 {name=N16 model=pmos_rvt nfin=16}
C {sym/res.sym} 480 -100 3 0 {name=R1 value=\{20k*rscale\}}
C {sym/cap.sym} 560 -70 0 0 {name=C1 value=\{100f*cscale\}}
C {sym/res.sym} 800 -100 3 0 {name=R2 value=\{30k*rscale\}}
C {sym/cap.sym} 880 -70 0 0 {name=C2 value=\{60f*cscale\}}
C {sym/res.sym} 480 600 3 0 {name=R3 value=\{20k*rscale\}}
C {sym/cap.sym} 560 630 0 0 {name=C3 value=\{100f*cscale\}}
C {sym/res.sym} 800 600 3 0 {name=R4 value=\{30k*rscale\}}
C {sym/cap.sym} 880 630 0 0 {name=C4 value=\{60f*cscale\}}
C {sym/cap.sym} 380 -70 0 0 {name=C5 value=\{cwire\}}
C {sym/cap.sym} 380 630 0 0 {name=C6 value=\{cwire\}}
C {sym/cap.sym} 80 90 0 0 {name=C7 value=\{cwire\}}
C {sym/cap.sym} 300 90 0 0 {name=C8 value=\{cwire\}}
C {sym/cap.sym} 80 -230 0 0 {name=C9 value=\{cwire\}}
C {sym/cap.sym} 300 -230 0 0 {name=C10 value=\{cwire\}}
C {sym/cap.sym} 80 790 0 0 {name=C11 value=\{cwire\}}
C {sym/cap.sym} 300 790 0 0 {name=C12 value=\{cwire\}}
C {sym/cap.sym} 80 470 0 0 {name=C13 value=\{cwire\}}
C {sym/cap.sym} 300 470 0 0 {name=C14 value=\{cwire\}}
C {sym/cap.sym} 680 -70 0 0 {name=C15 value=\{cwire\}}
C {sym/cap.sym} 680 630 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} -60 -320 0 0 {name=l1 lab=q}
C {lab_pin.sym} -60 -200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=i}
C {lab_pin.sym} -60 120 0 0 {name=l4 lab=q}
C {lab_pin.sym} 20 -320 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 80 -190 3 0 {name=l9 lab=vss}
C {lab_pin.sym} 80 130 3 0 {name=l10 lab=vss}
C {lab_pin.sym} 160 -320 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 160 -200 0 0 {name=l12 lab=i}
C {lab_pin.sym} 160 0 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 160 120 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 240 -320 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 240 -200 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 240 120 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 300 -190 3 0 {name=l19 lab=vss}
C {lab_pin.sym} 300 130 3 0 {name=l20 lab=vss}
C {lab_wire.sym} 260 -260 0 0 {name=l21 lab=xp2}
C {lab_wire.sym} 340 -100 0 0 {name=l22 lab=x}
C {lab_wire.sym} 740 -100 0 0 {name=l23 lab=mx}
T {16 fins keep the gate resistance small against 20k and the offset under mismatch near half a degree} -180 -440 0 0 0.2 0.2 {}
T {each clock drives one output-side and one rail-side device in each polarity, so all four see the same load and delay} -180 240 0 0 0.2 0.2 {}
T {first section 2 ns} 420 -230 0 0 0.2 0.2 {}
T {second section 1.8 ns, larger R to load the first lightly} 680 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 380 0 0 {name=l24 lab=ib}
C {lab_pin.sym} -60 500 0 0 {name=l25 lab=qb}
C {lab_pin.sym} -60 700 0 0 {name=l26 lab=qb}
C {lab_pin.sym} -60 820 0 0 {name=l27 lab=i}
C {lab_pin.sym} 20 380 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 820 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 80 510 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 80 830 3 0 {name=l33 lab=vss}
C {lab_pin.sym} 160 380 0 0 {name=l34 lab=i}
C {lab_pin.sym} 160 500 0 0 {name=l35 lab=q}
C {lab_pin.sym} 160 700 0 0 {name=l36 lab=q}
C {lab_pin.sym} 160 820 0 0 {name=l37 lab=ib}
C {lab_pin.sym} 240 380 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 240 500 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 240 700 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 240 820 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 300 510 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 300 830 3 0 {name=l43 lab=vss}
C {lab_wire.sym} 340 600 0 0 {name=l44 lab=xb}
C {lab_pin.sym} -220 300 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -220 920 0 0 {name=l46 lab=vss}
C {lab_wire.sym} 740 600 0 0 {name=l47 lab=mxn}
