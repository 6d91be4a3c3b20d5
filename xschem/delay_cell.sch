v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 460 0 0 {name=p2 lab=inn}
C {opin.sym} 900 -420 0 0 {name=p3 lab=outp}
C {opin.sym} 900 -460 0 0 {name=p4 lab=outn}
C {iopin.sym} -1000 -300 0 1 {name=p5 lab=vring}
C {iopin.sym} -1000 300 0 1 {name=p6 lab=vss}
N -1000 -300 -940 -300 {lab=vring}
C {lab_pin.sym} -940 -300 0 1 {name=l1 lab=vring}
N -1000 300 -940 300 {lab=vss}
C {lab_pin.sym} -940 300 0 1 {name=l2 lab=vss}
C {sym/pfet.sym} -700 -170 0 0 {name=N1 model=pmos_slvt nfin=184}
T {gm/ID 31.5 at the trip point: 1 mA,
4.35 GHz in band 0. Two gates in
series for flicker} -960 -190 0 0 0.2 0.2 {}
C {sym/pfet.sym} -700 -80 0 0 {name=N2 model=pmos_slvt nfin=184}
C {sym/nfet.sym} -700 80 0 0 {name=N3 model=nmos_slvt nfin=184}
C {sym/nfet.sym} -700 170 0 0 {name=N4 model=nmos_slvt nfin=184}
N -720 -170 -720 -80 {lab=inp}
N -720 -80 -720 0 {lab=inp}
N -720 0 -720 80 {lab=inp}
N -720 80 -720 170 {lab=inp}
N -680 -50 -680 0 {lab=outn}
N -680 0 -680 50 {lab=outn}
N -680 -170 -680 -200 {lab=vring}
N -680 -200 -680 -220 {lab=vring}
C {lab_pin.sym} -680 -220 0 1 {name=l3 lab=vring}
N -680 170 -680 200 {lab=vss}
N -680 200 -680 220 {lab=vss}
C {lab_pin.sym} -680 220 0 1 {name=l4 lab=vss}
N -680 -80 -640 -80 {lab=vring}
C {lab_pin.sym} -640 -80 0 1 {name=l5 lab=vring}
N -680 80 -640 80 {lab=vss}
C {lab_pin.sym} -640 80 0 1 {name=l6 lab=vss}
N -680 -140 -680 -125 {lab=pa}
N -680 -125 -680 -110 {lab=pa}
C {sym/cap.sym} -540 -95 0 0 {name=C1 value=\{cwire\}}
N -680 -125 -540 -125 {lab=pa}
N -540 -65 -540 -45 {lab=vss}
C {lab_pin.sym} -540 -45 0 0 {name=l7 lab=vss}
N -680 110 -680 125 {lab=na}
N -680 125 -680 140 {lab=na}
C {sym/cap.sym} -540 155 0 0 {name=C2 value=\{cwire\}}
N -680 125 -540 125 {lab=na}
N -540 185 -540 205 {lab=vss}
C {lab_pin.sym} -540 205 0 0 {name=l8 lab=vss}
N -1000 0 -720 0 {lab=inp}
C {sym/pfet.sym} 700 -170 0 1 {name=N5 model=pmos_slvt nfin=184}
C {sym/pfet.sym} 700 -80 0 1 {name=N6 model=pmos_slvt nfin=184}
C {sym/nfet.sym} 700 80 0 1 {name=N7 model=nmos_slvt nfin=184}
C {sym/nfet.sym} 700 170 0 1 {name=N8 model=nmos_slvt nfin=184}
N 720 -170 720 -80 {lab=inn}
N 720 -80 720 0 {lab=inn}
N 720 0 720 80 {lab=inn}
N 720 80 720 170 {lab=inn}
N 680 -50 680 0 {lab=outp}
N 680 0 680 50 {lab=outp}
N 680 -170 680 -200 {lab=vring}
N 680 -200 680 -220 {lab=vring}
C {lab_pin.sym} 680 -220 0 0 {name=l9 lab=vring}
N 680 170 680 200 {lab=vss}
N 680 200 680 220 {lab=vss}
C {lab_pin.sym} 680 220 0 0 {name=l10 lab=vss}
N 680 -80 640 -80 {lab=vring}
C {lab_pin.sym} 640 -80 0 0 {name=l11 lab=vring}
N 680 80 640 80 {lab=vss}
C {lab_pin.sym} 640 80 0 0 {name=l12 lab=vss}
N 680 -140 680 -125 {lab=pb}
N 680 -125 680 -110 {lab=pb}
C {sym/cap.sym} 540 -95 0 0 {name=C3 value=\{cwire\}}
N 680 -125 540 -125 {lab=pb}
N 540 -65 540 -45 {lab=vss}
C {lab_pin.sym} 540 -45 0 1 {name=l13 lab=vss}
N 680 110 680 125 {lab=nb}
N 680 125 680 140 {lab=nb}
C {sym/cap.sym} 540 155 0 0 {name=C4 value=\{cwire\}}
N 680 125 540 125 {lab=nb}
N 540 185 540 205 {lab=vss}
C {lab_pin.sym} 540 205 0 1 {name=l14 lab=vss}
N -1000 460 800 460 {lab=inn}
N 800 460 800 0 {lab=inn}
N 800 0 720 0 {lab=inn}
C {sym/pfet.sym} 0 -330 0 0 {name=N9 model=pmos_slvt nfin=68}
T {0.37 of the main fins. A latched
start escapes slowly at 0.25 and
hangs at 0.20. One gate keeps
the load small} 50 -355 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -170 0 0 {name=N10 model=nmos_slvt nfin=68}
C {sym/pfet.sym} 0 170 0 1 {name=N11 model=pmos_slvt nfin=68}
C {sym/nfet.sym} 0 330 0 1 {name=N12 model=nmos_slvt nfin=68}
N -20 -330 -20 -250 {lab=outn}
N -20 -250 -20 -170 {lab=outn}
N 20 -300 20 -250 {lab=outp}
N 20 -250 20 -200 {lab=outp}
N 20 170 20 250 {lab=outp}
N 20 250 20 330 {lab=outp}
N -20 200 -20 250 {lab=outn}
N -20 250 -20 300 {lab=outn}
N 20 -330 20 -360 {lab=vring}
N 20 -360 20 -380 {lab=vring}
C {lab_pin.sym} 20 -380 0 1 {name=l15 lab=vring}
N 20 -170 20 -140 {lab=vss}
N 20 -140 20 -120 {lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l16 lab=vss}
N -20 170 -20 140 {lab=vring}
N -20 140 -20 120 {lab=vring}
C {lab_pin.sym} -20 120 0 0 {name=l17 lab=vring}
N -20 330 -20 360 {lab=vss}
N -20 360 -20 380 {lab=vss}
C {lab_pin.sym} -20 380 0 0 {name=l18 lab=vss}
N -680 0 -280 0 {lab=outn}
N -20 250 -280 250 {lab=outn}
N -280 250 -280 0 {lab=outn}
N -280 0 -280 -250 {lab=outn}
N -280 -250 -20 -250 {lab=outn}
N 680 0 280 0 {lab=outp}
N 20 -250 280 -250 {lab=outp}
N 280 -250 280 0 {lab=outp}
N 280 0 280 250 {lab=outp}
N 280 250 20 250 {lab=outp}
N 280 -250 280 -420 {lab=outp}
N 280 -420 900 -420 {lab=outp}
N -280 -250 -280 -460 {lab=outn}
N -280 -460 900 -460 {lab=outn}
