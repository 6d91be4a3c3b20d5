v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -40 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vring}
C {iopin.sym} -400 40 0 0 {name=p6 lab=vss}
C {sym/pfet.sym} 0 -300 0 0 {name=N1 model=pmos_slvt nfin=184}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=pa}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vring}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vring}
T {gm/ID 31.5 at the trip point: 1 mA, 4.35 GHz in band 0. Two gates in series for flicker} 60 -310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -200 0 0 {name=N2 model=pmos_slvt nfin=184}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=pa}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vring}
C {sym/nfet.sym} 0 -60 0 0 {name=N3 model=nmos_slvt nfin=184}
C {lab_pin.sym} 20 -90 0 0 {name=l9 lab=outn}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=na}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 0 40 0 0 {name=N4 model=nmos_slvt nfin=184}
C {lab_pin.sym} 20 10 0 0 {name=l13 lab=na}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 20 70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 200 -300 0 0 {name=N5 model=pmos_slvt nfin=184}
C {lab_pin.sym} 220 -270 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 180 -300 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 220 -330 0 0 {name=l19 lab=vring}
C {lab_pin.sym} 220 -300 0 0 {name=l20 lab=vring}
C {sym/pfet.sym} 200 -200 0 0 {name=N6 model=pmos_slvt nfin=184}
C {lab_pin.sym} 220 -170 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 220 -230 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 220 -200 0 0 {name=l24 lab=vring}
C {sym/nfet.sym} 200 -60 0 0 {name=N7 model=nmos_slvt nfin=184}
C {lab_pin.sym} 220 -90 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 180 -60 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 220 -30 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 220 -60 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 200 40 0 0 {name=N8 model=nmos_slvt nfin=184}
C {lab_pin.sym} 220 10 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 180 40 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 220 70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 40 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 500 -200 0 0 {name=N9 model=pmos_slvt nfin=68}
C {lab_pin.sym} 520 -170 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 480 -200 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 520 -230 0 0 {name=l35 lab=vring}
C {lab_pin.sym} 520 -200 0 0 {name=l36 lab=vring}
T {0.37 of the main fins. A latched start escapes slowly at 0.25 and hangs at 0.20. One gate keeps the load small} 560 -210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 500 -60 0 0 {name=N10 model=nmos_slvt nfin=68}
C {lab_pin.sym} 520 -90 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 480 -60 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 520 -30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 -60 0 0 {name=l40 lab=vss}
C {sym/pfet.sym} 700 -200 0 0 {name=N11 model=pmos_slvt nfin=68}
C {lab_pin.sym} 720 -170 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 680 -200 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 720 -230 0 0 {name=l43 lab=vring}
C {lab_pin.sym} 720 -200 0 0 {name=l44 lab=vring}
C {sym/nfet.sym} 700 -60 0 0 {name=N12 model=nmos_slvt nfin=68}
C {lab_pin.sym} 720 -90 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 680 -60 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 720 -30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 720 -60 0 0 {name=l48 lab=vss}
C {sym/cap.sym} 900 200 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 900 170 0 0 {name=l49 lab=pa}
C {lab_pin.sym} 900 230 0 0 {name=l50 lab=vss}
C {sym/cap.sym} 980 200 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 980 170 0 0 {name=l51 lab=na}
C {lab_pin.sym} 980 230 0 0 {name=l52 lab=vss}
C {sym/cap.sym} 1060 200 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 1060 170 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 1060 230 0 0 {name=l54 lab=vss}
C {sym/cap.sym} 1140 200 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 1140 170 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 1140 230 0 0 {name=l56 lab=vss}
