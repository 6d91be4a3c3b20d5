v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 480 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p3 lab=in}
C {opin.sym} 700 0 0 0 {name=p4 lab=avg}
C {opin.sym} 700 300 0 0 {name=p5 lab=avg_n}
N -300 0 -200 0 {lab=in}
N -200 0 -30 0 {lab=in}
C {sym/res.sym} 0 0 3 0 {name=Rpin1 value=\{20k*rscale\}}
N 30 0 100 0 {lab=m}
N 100 0 160 0 {lab=m}
C {lab_wire.sym} 70 0 0 0 {name=l1 lab=m}
C {sym/cap.sym} 100 30 0 0 {name=Cpin1 value=\{100f*cscale\}}
C {sym/cap.sym} 160 30 0 0 {name=Cpin1w value=\{cwire\}}
N 160 0 200 0 {lab=m}
C {sym/res.sym} 230 0 3 0 {name=Rpin2 value=\{30k*rscale\}}
N 260 0 330 0 {lab=avg}
C {sym/cap.sym} 330 30 0 0 {name=Cpin2 value=\{60f*cscale\}}
N 330 0 380 0 {lab=avg}
C {sym/cap.sym} 380 30 0 0 {name=Cpin2w value=\{cwire\}}
N 380 0 700 0 {lab=avg}
N 100 60 100 80 {lab=vss}
N 160 60 160 80 {lab=vss}
N 330 60 330 80 {lab=vss}
N 380 60 380 80 {lab=vss}
N 100 80 380 80 {lab=vss}
C {lab_pin.sym} 380 80 0 1 {name=l2 lab=vss}
T {the pin's mean: two RC sections as in the phase detector,
so every comparison settles alike (2 and 1.8 ns at tt)} 420 -80 0 0 0.2 0.2 {}
N -200 0 -200 300 {lab=in}
N -200 300 -180 300 {lab=in}
N -180 250 -180 350 {lab=in}
N -180 250 -160 250 {lab=in}
N -180 350 -160 350 {lab=in}
C {sym/pfet.sym} -140 250 0 0 {name=Np model=pmos_slvt nfin=20}
C {sym/nfet.sym} -140 350 0 0 {name=Nn model=nmos_slvt nfin=22}
N -120 220 -120 200 {lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l3 lab=vdd}
N -120 250 -90 250 {lab=vdd}
C {lab_pin.sym} -90 250 0 1 {name=l4 lab=vdd}
N -120 350 -90 350 {lab=vss}
C {lab_pin.sym} -90 350 0 1 {name=l5 lab=vss}
N -120 280 -120 300 {lab=inverted}
N -120 300 -120 320 {lab=inverted}
N -120 300 -30 300 {lab=inverted}
C {lab_wire.sym} -80 300 0 0 {name=l6 lab=inverted}
N -120 380 -120 400 {lab=vss}
C {sym/cap.sym} -60 330 0 0 {name=Cinverted value=\{cwire\}}
T {Np, Nn: inverting stage on the pin itself, super-low Vt.
Its switching point sits below mid-supply by about as much as
the pin's mean reads above its crossing, so its mean mirrors the
pin's edge-shape term at every corner. 22 N fins against 20
keep what is left flat over the corners, and 20 fins keep its
own mismatch near 3 mV} -460 540 0 0 0.2 0.2 {}
C {sym/res.sym} 0 300 3 0 {name=Rinv1 value=\{20k*rscale\}}
N 30 300 60 300 {lab=mn}
N 60 300 160 300 {lab=mn}
C {lab_wire.sym} 130 300 0 0 {name=l7 lab=mn}
C {sym/res.sym} 60 240 0 0 {name=Roff value=\{2.9e6*rscale\}}
N 60 270 60 300 {lab=mn}
N 60 210 60 190 {lab=vdd}
C {lab_pin.sym} 60 190 0 0 {name=l8 lab=vdd}
T {raises this side's mean by 0.35 % of the supply,
a ratio to Rinv1 that is the same at every corner,
which takes out the stage's own 0.17 % of duty} 90 150 0 0 0.2 0.2 {}
C {sym/cap.sym} 100 330 0 0 {name=Cinv1 value=\{100f*cscale\}}
C {sym/cap.sym} 160 330 0 0 {name=Cinv1w value=\{cwire\}}
N 160 300 200 300 {lab=mn}
C {sym/res.sym} 230 300 3 0 {name=Rinv2 value=\{30k*rscale\}}
N 260 300 330 300 {lab=avg_n}
C {sym/cap.sym} 330 330 0 0 {name=Cinv2 value=\{60f*cscale\}}
N 330 300 380 300 {lab=avg_n}
C {sym/cap.sym} 380 330 0 0 {name=Cinv2w value=\{cwire\}}
N 380 300 700 300 {lab=avg_n}
N -60 360 -60 400 {lab=vss}
C {sym/cap.sym} -30 330 0 0 {name=Cedge value=\{2f*cscale\}}
N -30 360 -30 400 {lab=vss}
T {Cedge: the stage drives only its 20k filter, and at ff it
swung rail to rail inside one 5 ps step of the loop deck
and 35 mV past both rails. 2 fF slows its edge to about a
loaded stage's, and moved every balance by under 0.003 %} -460 720 0 0 0.2 0.2 {}
N 100 360 100 400 {lab=vss}
N 160 360 160 400 {lab=vss}
N 330 360 330 400 {lab=vss}
N 380 360 380 400 {lab=vss}
N -120 400 380 400 {lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l9 lab=vss}
T {the same two sections, so the two
means settle together} 420 220 0 0 0.2 0.2 {}
