v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -60 0 0 {name=p1 lab=in}
C {opin.sym} 840 0 0 0 {name=p2 lab=stage1}
C {iopin.sym} -560 -300 0 1 {name=p3 lab=vdd}
C {iopin.sym} -560 200 0 1 {name=p4 lab=vss}
C {iopin.sym} -180 150 0 1 {name=p5 lab=gate}
T {self-bias node, brought out
for the duty trim} -170 130 0 0 0.2 0.2 {}
C {sym/cap.sym} -430 -30 0 0 {name=C1 value=\{4f*cscale\}}
T {in series with the stage's gate,
scaled with the stage so the
gate keeps its swing} -500 30 0 0 0.2 0.2 {}
N -560 -60 -430 -60 {lab=in}
N -430 0 -260 0 {lab=gate}
N -260 0 -180 0 {lab=gate}
N -180 0 -100 0 {lab=gate}
N -180 0 -180 150 {lab=gate}
N -100 0 -40 0 {lab=gate}
C {lab_wire.sym} -150 0 0 0 {name=l1 lab=gate}
C {sym/cap.sym} -260 70 0 0 {name=Cgate value=\{cwire\}}
N -260 0 -260 40 {lab=gate}
N -260 100 -260 200 {lab=vss}
C {sym/pfet.sym} 0 -60 0 0 {name=N2 model=pmos_slvt nfin=16}
C {sym/nfet.sym} 0 60 0 0 {name=N1 model=nmos_slvt nfin=16}
T {restoring stage, 16 fins so that its
switching point matches the next stage's
under mismatch, super-low Vt for overdrive
at its mid-supply bias (halves its delay
change with the supply)} 40 110 0 0 0.2 0.2 {}
N -20 -60 -40 -60 {lab=gate}
N -40 -60 -40 0 {lab=gate}
N -40 0 -40 60 {lab=gate}
N -40 60 -20 60 {lab=gate}
N 20 -30 20 0 {lab=rest}
N 20 0 20 30 {lab=rest}
N 20 -60 20 -90 {lab=vdd}
N 20 -90 20 -110 {lab=vdd}
C {lab_pin.sym} 20 -110 0 1 {name=l2 lab=vdd}
N 20 60 20 90 {lab=vss}
N 20 90 20 200 {lab=vss}
C {sym/res.sym} -100 -100 0 0 {name=R1 value=\{250k*rscale\}}
T {bias settles in a few ns,
high-pass corner far below 3 GHz} -90 -215 0 0 0.2 0.2 {}
N -100 -70 -100 0 {lab=gate}
N -100 -130 -100 -160 {lab=rest}
N -100 -160 140 -160 {lab=rest}
N 140 -160 140 0 {lab=rest}
N 20 0 140 0 {lab=rest}
N 140 0 400 0 {lab=rest}
N 400 0 460 0 {lab=rest}
C {lab_wire.sym} 300 0 0 0 {name=l3 lab=rest}
C {sym/cap.sym} 400 70 0 0 {name=Crest value=\{cwire\}}
N 400 0 400 40 {lab=rest}
N 400 100 400 200 {lab=vss}
C {sym/pfet.sym} 500 -60 0 0 {name=N4 model=pmos_lvt nfin=12}
C {sym/nfet.sym} 500 60 0 0 {name=N3 model=nmos_lvt nfin=12}
T {isolates the restoring stage from
the trim drivers, low Vt for a smaller
delay change with the supply} 560 50 0 0 0.2 0.2 {}
N 480 -60 460 -60 {lab=rest}
N 460 -60 460 0 {lab=rest}
N 460 0 460 60 {lab=rest}
N 460 60 480 60 {lab=rest}
N 520 -30 520 0 {lab=stage1}
N 520 0 520 30 {lab=stage1}
N 520 0 840 0 {lab=stage1}
N 520 -60 520 -90 {lab=vdd}
N 520 60 520 90 {lab=vss}
N -560 -300 520 -300 {lab=vdd}
N 520 -300 520 -90 {lab=vdd}
N -560 200 -260 200 {lab=vss}
N -260 200 20 200 {lab=vss}
N 20 200 400 200 {lab=vss}
N 400 200 520 200 {lab=vss}
N 520 200 520 90 {lab=vss}
