v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=in}
N -100 0 60 0 {lab=in}
C {iopin.sym} -100 -150 0 1 {name=p11 lab=vdd}
N -100 -150 1120 -150 {lab=vdd}
C {iopin.sym} -100 420 0 1 {name=p12 lab=vss}
N -100 420 1120 420 {lab=vss}
C {opin.sym} 1250 0 0 0 {name=p10 lab=out}
N 1120 0 1250 0 {lab=out}
C {restore.sym} 100 0 0 0 {name=xrestore}
C {lab_pin.sym} 60 40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 60 60 0 0 {name=l2 lab=vss}
N 160 0 280 0 {lab=stage1}
T {self-biased restoring stage,
the only load on the ring node} 40 100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 -50 0 0 {name=N6 model=pmos_lvt nfin=13}
C {sym/nfet.sym} 300 50 0 0 {name=N5 model=nmos_lvt nfin=13}
N 280 -50 280 50 {lab=stage1}
N 320 -20 320 20 {lab=stage2}
N 320 -80 320 -50 {lab=vdd}
N 320 -150 320 -80 {lab=vdd}
N 320 50 320 80 {lab=vss}
N 320 80 320 420 {lab=vss}
T {N5, N6: drive strength sets the trim step
(about 0.15 deg at tt), low Vt like every
inverter here to cut the delay change
with the supply} 240 -290 0 0 0.2 0.2 {}
N 320 0 580 0 {lab=stage2}
C {sym/pfet.sym} 600 -50 0 0 {name=N8 model=pmos_lvt nfin=16}
C {sym/nfet.sym} 600 50 0 0 {name=N7 model=nmos_lvt nfin=16}
N 580 -50 580 50 {lab=stage2}
N 620 -20 620 20 {lab=stage3}
N 620 -80 620 -50 {lab=vdd}
N 620 -150 620 -80 {lab=vdd}
N 620 50 620 80 {lab=vss}
N 620 80 620 420 {lab=vss}
T {N7, N8: a little stronger than N5, N6
because its input edge is slower,
so both edges trim alike} 540 -290 0 0 0.2 0.2 {}
N 620 0 880 0 {lab=stage3}
C {sym/pfet.sym} 900 -50 0 0 {name=N10 model=pmos_lvt nfin=8}
C {sym/nfet.sym} 900 50 0 0 {name=N9 model=nmos_lvt nfin=8}
N 880 -50 880 50 {lab=stage3}
N 920 -20 920 20 {lab=stage4}
N 920 -80 920 -50 {lab=vdd}
N 920 -150 920 -80 {lab=vdd}
N 920 50 920 80 {lab=vss}
N 920 80 920 420 {lab=vss}
T {N9, N10: fanout of four
into the output stage} 840 -290 0 0 0.2 0.2 {}
N 920 0 1080 0 {lab=stage4}
C {sym/pfet.sym} 1100 -50 0 0 {name=N12 model=pmos_lvt nfin=31}
C {sym/nfet.sym} 1100 50 0 0 {name=N11 model=nmos_lvt nfin=32}
N 1080 -50 1080 50 {lab=stage4}
N 1120 -20 1120 20 {lab=out}
N 1120 -80 1120 -50 {lab=vdd}
N 1120 -150 1120 -80 {lab=vdd}
N 1120 50 1120 80 {lab=vss}
N 1120 80 1120 420 {lab=vss}
T {N11, N12: drives 25 fF, PMOS one fin
short to centre the duty over corners} 1040 -290 0 0 0.2 0.2 {}
C {sym/cap.sym} 220 30 0 0 {name=Cstage1 value=\{cwire\}}
N 220 60 220 420 {lab=vss}
C {sym/cap.sym} 380 30 0 0 {name=Cstage2 value=\{cwire\}}
N 380 60 380 420 {lab=vss}
C {sym/cap.sym} 680 30 0 0 {name=Cstage3 value=\{cwire\}}
N 680 60 680 420 {lab=vss}
C {sym/cap.sym} 980 30 0 0 {name=Cstage4 value=\{cwire\}}
N 980 60 980 420 {lab=vss}
T {one trim load on each polarity,
so rising and falling output edges move alike} 460 460 0 0 0.2 0.2 {}
C {trim_load.sym} 520 120 0 0 {name=xstage2}
N 480 0 480 120 {lab=stage2}
C {lab_pin.sym} 480 140 0 0 {name=lxstage20 lab=trim0}
C {lab_pin.sym} 480 160 0 0 {name=lxstage21 lab=trim1}
C {lab_pin.sym} 480 180 0 0 {name=lxstage22 lab=trim2}
C {lab_pin.sym} 480 200 0 0 {name=lxstage23 lab=trim3}
C {lab_pin.sym} 480 220 0 0 {name=lxstage24 lab=bit4}
C {lab_pin.sym} 480 240 0 0 {name=lxstage25 lab=bit5}
C {lab_pin.sym} 480 260 0 0 {name=lxstage26 lab=bit6}
C {lab_pin.sym} 480 280 0 0 {name=lxstage27 lab=bit7}
N 480 300 480 420 {lab=vss}
C {trim_load.sym} 820 120 0 0 {name=xstage3}
N 780 0 780 120 {lab=stage3}
C {lab_pin.sym} 780 140 0 0 {name=lxstage30 lab=trim0}
C {lab_pin.sym} 780 160 0 0 {name=lxstage31 lab=trim1}
C {lab_pin.sym} 780 180 0 0 {name=lxstage32 lab=trim2}
C {lab_pin.sym} 780 200 0 0 {name=lxstage33 lab=trim3}
C {lab_pin.sym} 780 220 0 0 {name=lxstage34 lab=bit4}
C {lab_pin.sym} 780 240 0 0 {name=lxstage35 lab=bit5}
C {lab_pin.sym} 780 260 0 0 {name=lxstage36 lab=bit6}
C {lab_pin.sym} 780 280 0 0 {name=lxstage37 lab=bit7}
N 780 300 780 420 {lab=vss}
C {ipin.sym} -100 480 0 0 {name=p2 lab=trim0}
C {ipin.sym} -100 500 0 0 {name=p3 lab=trim1}
C {ipin.sym} -100 520 0 0 {name=p4 lab=trim2}
C {ipin.sym} -100 540 0 0 {name=p5 lab=trim3}
C {ipin.sym} -100 560 0 0 {name=p6 lab=trim4}
C {ipin.sym} -100 580 0 0 {name=p7 lab=trim5}
T {bits 0 to 3 load their lines lightly
enough to need no driver} -20 485 0 0 0.2 0.2 {}
C {trim_driver.sym} 140 580 0 0 {name=xdriver}
C {ipin.sym} -100 620 0 0 {name=p8 lab=trim6}
N -100 620 100 620 {lab=trim6}
C {lab_pin.sym} 100 580 0 0 {name=lt4 lab=trim4}
C {lab_pin.sym} 220 580 0 1 {name=lb4 lab=bit4}
C {lab_pin.sym} 100 600 0 0 {name=lt5 lab=trim5}
C {lab_pin.sym} 220 600 0 1 {name=lb5 lab=bit5}
C {lab_pin.sym} 220 620 0 1 {name=lb6 lab=bit6}
C {ipin.sym} -100 640 0 0 {name=p9 lab=trim7}
N -100 640 100 640 {lab=trim7}
C {lab_pin.sym} 220 640 0 1 {name=lb7 lab=bit7}
C {lab_pin.sym} 100 660 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 100 680 0 0 {name=l4 lab=vss}
T {local driver, so bits 4 to 7 hold their lines
against the charge of the loads at the clock,
each losing the same share of its weight
whatever drives the trim lines} 120 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 520 0 0 {name=lc4 lab=bit4}
C {sym/cap.sym} 380 550 0 0 {name=Cbit4 value=\{cwire\}}
C {lab_pin.sym} 380 580 0 0 {name=lv4 lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=lc5 lab=bit5}
C {sym/cap.sym} 440 550 0 0 {name=Cbit5 value=\{cwire\}}
C {lab_pin.sym} 440 580 0 0 {name=lv5 lab=vss}
C {lab_pin.sym} 500 500 0 0 {name=lc6 lab=bit6}
N 500 500 500 520 {lab=bit6}
C {sym/cap.sym} 500 550 0 0 {name=Cbit6 value=\{cwire\}}
N 500 580 500 620 {lab=vss}
C {lab_pin.sym} 560 500 0 0 {name=lc7 lab=bit7}
N 560 500 560 520 {lab=bit7}
C {sym/cap.sym} 560 550 0 0 {name=Cbit7 value=\{cwire\}}
N 560 580 560 620 {lab=vss}
N 500 620 600 620 {lab=vss}
C {lab_pin.sym} 600 620 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 60 20 0 0 {name=lg lab=bias}
T {duty trim: binary resistors sum the code into tune,
and 3.9M from tune moves the restoring stage's
switching point, a pure duty change of about 0.16 %
a code with no FinFET in the path} 700 600 0 0 0.2 0.2 {}
C {ipin.sym} -100 700 0 0 {name=p13 lab=duty0}
C {lab_pin.sym} 730 720 0 0 {name=ld0 lab=duty0}
C {sym/res.sym} 760 720 1 0 {name=Rduty0 value=\{3.2e6*rscale\}}
N 790 720 850 720 {lab=tune}
C {ipin.sym} -100 720 0 0 {name=p14 lab=duty1}
C {lab_pin.sym} 730 770 0 0 {name=ld1 lab=duty1}
C {sym/res.sym} 760 770 1 0 {name=Rduty1 value=\{1.6e6*rscale\}}
N 790 770 850 770 {lab=tune}
C {ipin.sym} -100 740 0 0 {name=p15 lab=duty2}
C {lab_pin.sym} 730 820 0 0 {name=ld2 lab=duty2}
C {sym/res.sym} 760 820 1 0 {name=Rduty2 value=\{800k*rscale\}}
N 790 820 850 820 {lab=tune}
C {ipin.sym} -100 760 0 0 {name=p16 lab=duty3}
C {lab_pin.sym} 730 870 0 0 {name=ld3 lab=duty3}
C {sym/res.sym} 760 870 1 0 {name=Rduty3 value=\{400k*rscale\}}
N 790 870 850 870 {lab=tune}
C {ipin.sym} -100 780 0 0 {name=p17 lab=duty4}
C {lab_pin.sym} 730 920 0 0 {name=ld4 lab=duty4}
C {sym/res.sym} 760 920 1 0 {name=Rduty4 value=\{200k*rscale\}}
N 790 920 850 920 {lab=tune}
N 850 720 850 940 {lab=tune}
T {binary weights from 200k, so the 1k of a
register output is 0.5 % of the largest
and the steps stay equal} 880 780 0 0 0.2 0.2 {}
C {sym/res.sym} 850 690 0 0 {name=Rtune value=\{1.2e6*rscale\}}
C {lab_pin.sym} 850 660 0 0 {name=lg2 lab=bias}
T {about five times the stage's own 250k:
the code range gives about ±2.5 % of duty
in the ring, and the node's AC load is still
set by R1 and the stage's gain} 880 670 0 0 0.2 0.2 {}
N 850 940 850 960 {lab=tune}
C {sym/cap.sym} 850 990 0 0 {name=Ctune value=\{cwire\}}
N 850 1020 850 1040 {lab=vss}
C {lab_pin.sym} 850 1040 0 0 {name=l6 lab=vss}
C {lab_wire.sym} 850 830 3 0 {name=l7 lab=tune}
