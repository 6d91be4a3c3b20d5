v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ibias}
C {ipin.sym} -200 80 0 0 {name=p3 lab=preset}
C {ipin.sym} -200 120 0 0 {name=p4 lab=kick}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vring}
C {iopin.sym} -200 200 0 0 {name=p6 lab=itail_copy}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sym/nfet.sym} 200 0 0 0 {name=N1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=ib_mid}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {ibias diode, two gates in series} 230 40 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 0 0 0 {name=N2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=ib_mid}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 720 0 0 0 {name=N3 model=nmos_lvt nfin=20}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=i0_d}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=i0_mid}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {I0 reference, sets most of the tail} 750 40 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 0 0 0 {name=N4 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=i0_mid}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 1240 0 0 0 {name=N5 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=i0_d}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vss}
T {cascode hides the supply-following reference node from I0} 1270 40 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_slvt nfin=24}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=gm_src}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {wide, weak inversion, conducts at 0.2 V} 1530 40 0 0 0.2 0.2 {}
C {sym/res.sym} 200 200 0 0 {name=R1 value=\{16k*rscale\}}
C {lab_pin.sym} 200 170 0 0 {name=l25 lab=gm_src}
C {lab_pin.sym} 200 230 0 0 {name=l26 lab=vss}
T {degeneration sets Gm, same kind as the filter resistor} 230 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 200 0 0 {name=N7 model=nmos_lvt nfin=4}
C {lab_pin.sym} 480 170 0 0 {name=l27 lab=pcas}
C {lab_pin.sym} 440 200 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 480 230 0 0 {name=l29 lab=cb_mid}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=vss}
T {cascode gate bias current} 490 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 200 0 0 {name=N8 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 170 0 0 {name=l31 lab=cb_mid}
C {lab_pin.sym} 700 200 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 740 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l34 lab=vss}
C {sym/pfet.sym} 980 200 0 0 {name=N9 model=pmos_slvt nfin=1}
C {lab_pin.sym} 1000 230 0 0 {name=l35 lab=pcas}
C {lab_pin.sym} 960 200 0 0 {name=l36 lab=pcas}
C {lab_pin.sym} 1000 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1000 200 0 0 {name=l38 lab=vdd}
T {narrow diode, splits the tail headroom about evenly} 1010 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1240 200 0 0 {name=N10 model=pmos_slvt nfin=24}
C {lab_pin.sym} 1260 230 0 0 {name=l39 lab=ref_x}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=pgate}
C {lab_pin.sym} 1260 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=vdd}
T {reference, low-voltage cascode mirror} 1270 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 200 0 0 {name=N11 model=pmos_slvt nfin=24}
C {lab_pin.sym} 1520 230 0 0 {name=l43 lab=pgate}
C {lab_pin.sym} 1480 200 0 0 {name=l44 lab=pcas}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=ref_x}
C {lab_pin.sym} 1520 200 0 0 {name=l46 lab=vdd}
C {sym/pfet.sym} 200 400 0 0 {name=N12 model=pmos_slvt nfin=384}
C {lab_pin.sym} 220 430 0 0 {name=l47 lab=tail_x}
C {lab_pin.sym} 180 400 0 0 {name=l48 lab=pgate}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l50 lab=vdd}
T {tail source and cascode, low Vth for headroom} 230 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 400 0 0 {name=N13 model=pmos_slvt nfin=384}
C {lab_pin.sym} 480 430 0 0 {name=l51 lab=vring}
C {lab_pin.sym} 440 400 0 0 {name=l52 lab=pcas}
C {lab_pin.sym} 480 370 0 0 {name=l53 lab=tail_x}
C {lab_pin.sym} 480 400 0 0 {name=l54 lab=vdd}
C {sym/pfet.sym} 720 400 0 0 {name=N14 model=pmos_slvt nfin=12}
C {lab_pin.sym} 740 430 0 0 {name=l55 lab=copy_x}
C {lab_pin.sym} 700 400 0 0 {name=l56 lab=pgate}
C {lab_pin.sym} 740 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l58 lab=vdd}
T {tail copy at 1/32} 750 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 400 0 0 {name=N15 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1000 430 0 0 {name=l59 lab=copy_d}
C {lab_pin.sym} 960 400 0 0 {name=l60 lab=pcas}
C {lab_pin.sym} 1000 370 0 0 {name=l61 lab=copy_x}
C {lab_pin.sym} 1000 400 0 0 {name=l62 lab=vdd}
C {sym/nfet.sym} 1240 400 0 0 {name=N16 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1260 370 0 0 {name=l63 lab=copy_d}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=copy_d}
C {lab_pin.sym} 1260 430 0 0 {name=l65 lab=copy_mid}
C {lab_pin.sym} 1260 400 0 0 {name=l66 lab=vss}
T {copy diode} 1270 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 400 0 0 {name=N17 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 370 0 0 {name=l67 lab=copy_mid}
C {lab_pin.sym} 1480 400 0 0 {name=l68 lab=copy_d}
C {lab_pin.sym} 1520 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l70 lab=vss}
C {sym/nfet.sym} 200 600 0 0 {name=N18 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 570 0 0 {name=l71 lab=itail_copy}
C {lab_pin.sym} 180 600 0 0 {name=l72 lab=copy_d}
C {lab_pin.sym} 220 630 0 0 {name=l73 lab=out_mid}
C {lab_pin.sym} 220 600 0 0 {name=l74 lab=vss}
T {copy output sinks from the charge pump} 230 640 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 600 0 0 {name=N19 model=nmos_lvt nfin=4}
C {lab_pin.sym} 480 570 0 0 {name=l75 lab=out_mid}
C {lab_pin.sym} 440 600 0 0 {name=l76 lab=copy_d}
C {lab_pin.sym} 480 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l78 lab=vss}
C {sym/pfet.sym} 720 600 0 0 {name=N20 model=pmos_rvt nfin=2}
C {lab_pin.sym} 740 630 0 0 {name=l79 lab=kickb}
C {lab_pin.sym} 700 600 0 0 {name=l80 lab=kick}
C {lab_pin.sym} 740 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 740 600 0 0 {name=l82 lab=vdd}
C {sym/nfet.sym} 980 600 0 0 {name=N21 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1000 570 0 0 {name=l83 lab=kickb}
C {lab_pin.sym} 960 600 0 0 {name=l84 lab=kick}
C {lab_pin.sym} 1000 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1000 600 0 0 {name=l86 lab=vss}
C {sym/pfet.sym} 1240 600 0 0 {name=N22 model=pmos_slvt nfin=48}
C {lab_pin.sym} 1260 630 0 0 {name=l87 lab=vring}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=kickb}
C {lab_pin.sym} 1260 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1260 600 0 0 {name=l90 lab=vdd}
T {bypass, several mA into the ring} 1270 640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 600 0 0 {name=N23 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1520 630 0 0 {name=l91 lab=presetb}
C {lab_pin.sym} 1480 600 0 0 {name=l92 lab=preset}
C {lab_pin.sym} 1520 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l94 lab=vdd}
C {sym/nfet.sym} 200 800 0 0 {name=N24 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 770 0 0 {name=l95 lab=presetb}
C {lab_pin.sym} 180 800 0 0 {name=l96 lab=preset}
C {lab_pin.sym} 220 830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l98 lab=vss}
C {sym/pfet.sym} 460 800 0 0 {name=N25 model=pmos_rvt nfin=8}
C {lab_pin.sym} 480 830 0 0 {name=l99 lab=div_top}
C {lab_pin.sym} 440 800 0 0 {name=l100 lab=presetb}
C {lab_pin.sym} 480 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l102 lab=vdd}
T {regular Vth keeps the off leakage on vctrl low} 490 840 0 0 0.2 0.2 {}
C {sym/res.sym} 720 800 0 0 {name=R2 value=\{2k*rscale\}}
C {lab_pin.sym} 720 770 0 0 {name=l103 lab=div_top}
C {lab_pin.sym} 720 830 0 0 {name=l104 lab=vctrl}
T {half-supply divider} 750 840 0 0 0.2 0.2 {}
C {sym/res.sym} 980 800 0 0 {name=R3 value=\{2k*rscale\}}
C {lab_pin.sym} 980 770 0 0 {name=l105 lab=vctrl}
C {lab_pin.sym} 980 830 0 0 {name=l106 lab=div_bot}
C {sym/nfet.sym} 1240 800 0 0 {name=N26 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1260 770 0 0 {name=l107 lab=div_bot}
C {lab_pin.sym} 1220 800 0 0 {name=l108 lab=preset}
C {lab_pin.sym} 1260 830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1260 800 0 0 {name=l110 lab=vss}
C {sym/cap.sym} 200 1200 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 200 1170 0 0 {name=l111 lab=ibias}
C {lab_pin.sym} 200 1230 0 0 {name=l112 lab=vss}
C {sym/cap.sym} 320 1200 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 320 1170 0 0 {name=l113 lab=ib_mid}
C {lab_pin.sym} 320 1230 0 0 {name=l114 lab=vss}
C {sym/cap.sym} 440 1200 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 440 1170 0 0 {name=l115 lab=i0_d}
C {lab_pin.sym} 440 1230 0 0 {name=l116 lab=vss}
C {sym/cap.sym} 560 1200 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 560 1170 0 0 {name=l117 lab=i0_mid}
C {lab_pin.sym} 560 1230 0 0 {name=l118 lab=vss}
C {sym/cap.sym} 680 1200 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 680 1170 0 0 {name=l119 lab=pgate}
C {lab_pin.sym} 680 1230 0 0 {name=l120 lab=vss}
C {sym/cap.sym} 800 1200 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 800 1170 0 0 {name=l121 lab=gm_src}
C {lab_pin.sym} 800 1230 0 0 {name=l122 lab=vss}
C {sym/cap.sym} 920 1200 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 920 1170 0 0 {name=l123 lab=pcas}
C {lab_pin.sym} 920 1230 0 0 {name=l124 lab=vss}
C {sym/cap.sym} 1040 1200 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1040 1170 0 0 {name=l125 lab=cb_mid}
C {lab_pin.sym} 1040 1230 0 0 {name=l126 lab=vss}
C {sym/cap.sym} 1160 1200 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1160 1170 0 0 {name=l127 lab=ref_x}
C {lab_pin.sym} 1160 1230 0 0 {name=l128 lab=vss}
C {sym/cap.sym} 1280 1200 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1280 1170 0 0 {name=l129 lab=tail_x}
C {lab_pin.sym} 1280 1230 0 0 {name=l130 lab=vss}
C {sym/cap.sym} 1400 1200 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1400 1170 0 0 {name=l131 lab=vring}
C {lab_pin.sym} 1400 1230 0 0 {name=l132 lab=vss}
C {sym/cap.sym} 1520 1200 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 lab=copy_x}
C {lab_pin.sym} 1520 1230 0 0 {name=l134 lab=vss}
C {sym/cap.sym} 200 1320 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 200 1290 0 0 {name=l135 lab=copy_d}
C {lab_pin.sym} 200 1350 0 0 {name=l136 lab=vss}
C {sym/cap.sym} 320 1320 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 320 1290 0 0 {name=l137 lab=copy_mid}
C {lab_pin.sym} 320 1350 0 0 {name=l138 lab=vss}
C {sym/cap.sym} 440 1320 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 440 1290 0 0 {name=l139 lab=itail_copy}
C {lab_pin.sym} 440 1350 0 0 {name=l140 lab=vss}
C {sym/cap.sym} 560 1320 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 560 1290 0 0 {name=l141 lab=out_mid}
C {lab_pin.sym} 560 1350 0 0 {name=l142 lab=vss}
C {sym/cap.sym} 680 1320 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 680 1290 0 0 {name=l143 lab=kickb}
C {lab_pin.sym} 680 1350 0 0 {name=l144 lab=vss}
C {sym/cap.sym} 800 1320 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 800 1290 0 0 {name=l145 lab=presetb}
C {lab_pin.sym} 800 1350 0 0 {name=l146 lab=vss}
C {sym/cap.sym} 920 1320 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 920 1290 0 0 {name=l147 lab=div_top}
C {lab_pin.sym} 920 1350 0 0 {name=l148 lab=vss}
C {sym/cap.sym} 1040 1320 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1040 1290 0 0 {name=l149 lab=div_bot}
C {lab_pin.sym} 1040 1350 0 0 {name=l150 lab=vss}
