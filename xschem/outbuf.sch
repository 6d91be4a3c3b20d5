v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {ipin.sym} -400 80 0 0 {name=p2 lab=trim0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=trim1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=trim2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=trim3}
C {ipin.sym} -400 240 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 280 0 0 {name=p7 lab=trim5}
C {ipin.sym} -400 320 0 0 {name=p8 lab=trim6}
C {ipin.sym} -400 360 0 0 {name=p9 lab=trim7}
C {opin.sym} -400 400 0 0 {name=p10 lab=out}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vss}
C {restore.sym} 400 0 0 0 {name=xrestore}
C {lab_pin.sym} 360 0 0 0 {name=l13 lab=in}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 360 40 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 360 60 0 0 {name=l16 lab=vss}
T {self-biased restoring stage, the only load on the ring node} 340 90 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt nfin=13}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=stage2}
C {lab_pin.sym} 1220 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=stage1}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vss}
T {drive strength sets the trim step (about 0.15 deg at tt), low Vt like every inverter here to cut the delay change with the supply} 1140 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 0 0 0 {name=N6 model=pmos_lvt nfin=13}
C {lab_pin.sym} 1420 30 0 0 {name=l37 lab=stage2}
C {lab_pin.sym} 1420 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l39 lab=stage1}
C {lab_pin.sym} 1420 0 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 0 260 0 0 {name=N7 model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=stage3}
C {lab_pin.sym} 20 290 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l43 lab=stage2}
C {lab_pin.sym} 20 260 0 0 {name=l44 lab=vss}
T {a little stronger than N5/N6 because its input edge is slower, so both edges trim alike} -60 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 260 0 0 {name=N8 model=pmos_lvt nfin=16}
C {lab_pin.sym} 220 290 0 0 {name=l45 lab=stage3}
C {lab_pin.sym} 220 230 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 180 260 0 0 {name=l47 lab=stage2}
C {lab_pin.sym} 220 260 0 0 {name=l48 lab=vdd}
C {sym/nfet.sym} 400 260 0 0 {name=N9 model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 230 0 0 {name=l49 lab=stage4}
C {lab_pin.sym} 420 290 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l51 lab=stage3}
C {lab_pin.sym} 420 260 0 0 {name=l52 lab=vss}
T {fanout of four into the output stage} 340 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 260 0 0 {name=N10 model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 290 0 0 {name=l53 lab=stage4}
C {lab_pin.sym} 620 230 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l55 lab=stage3}
C {lab_pin.sym} 620 260 0 0 {name=l56 lab=vdd}
C {sym/nfet.sym} 800 260 0 0 {name=N11 model=nmos_lvt nfin=32}
C {lab_pin.sym} 820 230 0 0 {name=l57 lab=out}
C {lab_pin.sym} 820 290 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=l59 lab=stage4}
C {lab_pin.sym} 820 260 0 0 {name=l60 lab=vss}
T {drives 25 fF, PMOS one fin short to centre the duty over corners} 740 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 260 0 0 {name=N12 model=pmos_lvt nfin=31}
C {lab_pin.sym} 1020 290 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1020 230 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 980 260 0 0 {name=l63 lab=stage4}
C {lab_pin.sym} 1020 260 0 0 {name=l64 lab=vdd}
C {trim_load.sym} 1200 260 0 0 {name=xstage2}
T {one trim load on each polarity, so rising and falling output edges move alike} 1140 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 260 0 0 {name=l65 lab=stage2}
C {lab_pin.sym} 1160 280 0 0 {name=l66 lab=trim0}
C {lab_pin.sym} 1160 300 0 0 {name=l67 lab=trim1}
C {lab_pin.sym} 1160 320 0 0 {name=l68 lab=trim2}
C {lab_pin.sym} 1160 340 0 0 {name=l69 lab=trim3}
C {lab_pin.sym} 1160 360 0 0 {name=l70 lab=trim4}
C {lab_pin.sym} 1160 380 0 0 {name=l71 lab=trim5}
C {lab_pin.sym} 1160 400 0 0 {name=l72 lab=trim6}
C {lab_pin.sym} 1160 420 0 0 {name=l73 lab=trim7}
C {lab_pin.sym} 1160 440 0 0 {name=l74 lab=vss}
C {trim_load.sym} 1400 260 0 0 {name=xstage3}
C {lab_pin.sym} 1360 260 0 0 {name=l75 lab=stage3}
C {lab_pin.sym} 1360 280 0 0 {name=l76 lab=trim0}
C {lab_pin.sym} 1360 300 0 0 {name=l77 lab=trim1}
C {lab_pin.sym} 1360 320 0 0 {name=l78 lab=trim2}
C {lab_pin.sym} 1360 340 0 0 {name=l79 lab=trim3}
C {lab_pin.sym} 1360 360 0 0 {name=l80 lab=trim4}
C {lab_pin.sym} 1360 380 0 0 {name=l81 lab=trim5}
C {lab_pin.sym} 1360 400 0 0 {name=l82 lab=trim6}
C {lab_pin.sym} 1360 420 0 0 {name=l83 lab=trim7}
C {lab_pin.sym} 1360 440 0 0 {name=l84 lab=vss}
C {sym/cap.sym} 400 520 0 0 {name=Cstage1 value=\{cwire\}}
C {lab_pin.sym} 400 490 0 0 {name=l89 lab=stage1}
C {lab_pin.sym} 400 550 0 0 {name=l90 lab=vss}
C {sym/cap.sym} 600 520 0 0 {name=Cstage2 value=\{cwire\}}
C {lab_pin.sym} 600 490 0 0 {name=l91 lab=stage2}
C {lab_pin.sym} 600 550 0 0 {name=l92 lab=vss}
C {sym/cap.sym} 800 520 0 0 {name=Cstage3 value=\{cwire\}}
C {lab_pin.sym} 800 490 0 0 {name=l93 lab=stage3}
C {lab_pin.sym} 800 550 0 0 {name=l94 lab=vss}
C {sym/cap.sym} 1000 520 0 0 {name=Cstage4 value=\{cwire\}}
C {lab_pin.sym} 1000 490 0 0 {name=l95 lab=stage4}
C {lab_pin.sym} 1000 550 0 0 {name=l96 lab=vss}
