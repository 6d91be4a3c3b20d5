v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {opin.sym} -400 80 0 0 {name=p2 lab=stage1}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sym/cap.sym} 0 0 0 0 {name=C1 value=\{4f*cscale\}}
C {lab_pin.sym} 0 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l14 lab=gate}
T {in series with the stage's gate, scaled with the stage so the gate keeps its swing} -60 50 0 0 0.2 0.2 {}
C {sym/res.sym} 200 0 0 0 {name=R1 value=\{250k*rscale\}}
C {lab_pin.sym} 200 -30 0 0 {name=l15 lab=rest}
C {lab_pin.sym} 200 30 0 0 {name=l16 lab=gate}
T {bias settles in a few ns, high-pass corner far below 3 GHz} 140 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 0 0 0 {name=N1 model=nmos_slvt nfin=16}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=rest}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
T {restoring stage, 16 fins so that its switching point matches the next stage's under mismatch, super-low Vt for overdrive at its mid-supply bias (halves its delay change with the supply)} 340 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 0 0 0 {name=N2 model=pmos_slvt nfin=16}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=rest}
C {lab_pin.sym} 620 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt nfin=12}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=stage1}
C {lab_pin.sym} 820 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=rest}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vss}
T {isolates the restoring stage from the trim drivers, low Vt for a smaller delay change with the supply} 740 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 0 0 0 {name=N4 model=pmos_lvt nfin=12}
C {lab_pin.sym} 1020 30 0 0 {name=l29 lab=stage1}
C {lab_pin.sym} 1020 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=rest}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vdd}
C {sym/cap.sym} 0 520 0 0 {name=Cgate value=\{cwire\}}
C {lab_pin.sym} 0 490 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 0 550 0 0 {name=l86 lab=vss}
C {sym/cap.sym} 200 520 0 0 {name=Crest value=\{cwire\}}
C {lab_pin.sym} 200 490 0 0 {name=l87 lab=rest}
C {lab_pin.sym} 200 550 0 0 {name=l88 lab=vss}
