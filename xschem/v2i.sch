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
T {I0 = 5 x ibias} 750 40 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 0 0 0 {name=N4 model=nmos_lvt nfin=20}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=i0_mid}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 1240 0 0 0 {name=N5 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=cas_mid}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=i0_d}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vss}
T {two gates in series, keeps I0 off the supply-following pgate} 1270 40 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 0 0 0 {name=N6 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=pgate0d}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=cas_mid}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 200 200 0 0 {name=N7 model=nmos_slvt nfin=192}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=gm_mid}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=gm_src}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vss}
T {two gates in series for output resistance, conducts at 0.2 V, four times the old width for four times the current} 230 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 200 0 0 {name=N8 model=nmos_slvt nfin=192}
C {lab_pin.sym} 480 170 0 0 {name=l29 lab=pgm}
C {lab_pin.sym} 440 200 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 480 230 0 0 {name=l31 lab=gm_mid}
C {lab_pin.sym} 480 200 0 0 {name=l32 lab=vss}
C {sym/res.sym} 720 200 0 0 {name=R1 value=\{4.1k*rscale\}}
C {lab_pin.sym} 720 170 0 0 {name=l33 lab=gm_src}
C {lab_pin.sym} 720 230 0 0 {name=l34 lab=vss}
T {degeneration sets Gm, same kind as the filter resistor; low so the Gm mirror ratio can be 4.5} 750 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 200 0 0 {name=N9 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1000 170 0 0 {name=l35 lab=pboost}
C {lab_pin.sym} 960 200 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 1000 230 0 0 {name=l37 lab=boost_d}
C {lab_pin.sym} 1000 200 0 0 {name=l38 lab=vss}
T {amplifier load, 40 uA, cascoded for gain; the current keeps the amplifier's noise on the cascode gate low} 1010 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1240 200 0 0 {name=N10 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1260 170 0 0 {name=l39 lab=boost_d}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 1260 230 0 0 {name=l41 lab=boost_mid}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=vss}
C {sym/nfet.sym} 1500 200 0 0 {name=N11 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1520 170 0 0 {name=l43 lab=boost_mid}
C {lab_pin.sym} 1480 200 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l46 lab=vss}
C {sym/pfet.sym} 200 400 0 0 {name=N12 model=pmos_slvt nfin=64}
C {lab_pin.sym} 220 430 0 0 {name=l47 lab=pboost}
C {lab_pin.sym} 180 400 0 0 {name=l48 lab=tail_x}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l50 lab=vdd}
T {holds tail_x one Vsg below vdd, its Vsg sets the source drop} 230 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 400 0 0 {name=N13 model=nmos_slvt nfin=32}
C {lab_pin.sym} 480 370 0 0 {name=l51 lab=pref}
C {lab_pin.sym} 440 400 0 0 {name=l52 lab=ibias}
C {lab_pin.sym} 480 430 0 0 {name=l53 lab=pref_d}
C {lab_pin.sym} 480 400 0 0 {name=l54 lab=vss}
T {same for the reference cascode amplifier} 490 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 400 0 0 {name=N14 model=nmos_lvt nfin=16}
C {lab_pin.sym} 740 370 0 0 {name=l55 lab=pref_d}
C {lab_pin.sym} 700 400 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 740 430 0 0 {name=l57 lab=pref_mid}
C {lab_pin.sym} 740 400 0 0 {name=l58 lab=vss}
C {sym/nfet.sym} 980 400 0 0 {name=N15 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1000 370 0 0 {name=l59 lab=pref_mid}
C {lab_pin.sym} 960 400 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 1000 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1000 400 0 0 {name=l62 lab=vss}
C {sym/pfet.sym} 1240 400 0 0 {name=N16 model=pmos_slvt nfin=64}
C {lab_pin.sym} 1260 430 0 0 {name=l63 lab=pref}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=ref_x}
C {lab_pin.sym} 1260 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l66 lab=vdd}
T {matches the tail amplifier so ref_x tracks tail_x} 1270 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 400 0 0 {name=N17 model=pmos_slvt nfin=24}
C {lab_pin.sym} 1520 430 0 0 {name=l67 lab=ref_x}
C {lab_pin.sym} 1480 400 0 0 {name=l68 lab=pgate0d}
C {lab_pin.sym} 1520 370 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l70 lab=vdd}
T {I0 reference, same density as the tail} 1530 440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 600 0 0 {name=N18 model=pmos_slvt nfin=24}
C {lab_pin.sym} 220 630 0 0 {name=l71 lab=pgate0d}
C {lab_pin.sym} 180 600 0 0 {name=l72 lab=pref}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=ref_x}
C {lab_pin.sym} 220 600 0 0 {name=l74 lab=vdd}
C {sym/pfet.sym} 460 600 0 0 {name=N19 model=pmos_slvt nfin=429}
C {lab_pin.sym} 480 630 0 0 {name=l75 lab=tail_x}
C {lab_pin.sym} 440 600 0 0 {name=l76 lab=pgate0}
C {lab_pin.sym} 480 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l78 lab=vdd}
T {I0 tail, 17.9 x the I0 reference on a filtered gate, so the bias chain adds no noise above 40 kHz; low Vth for headroom} 490 640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 720 600 0 0 {name=N20 model=pmos_slvt nfin=428}
C {lab_pin.sym} 740 630 0 0 {name=l79 lab=vring}
C {lab_pin.sym} 700 600 0 0 {name=l80 lab=pboost}
C {lab_pin.sym} 740 570 0 0 {name=l81 lab=tail_x}
C {lab_pin.sym} 740 600 0 0 {name=l82 lab=vdd}
T {regulated cascode, the supply rejection comes from its loop} 750 640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 600 0 0 {name=N21 model=pmos_slvt nfin=13}
C {lab_pin.sym} 1000 630 0 0 {name=l83 lab=copy_x}
C {lab_pin.sym} 960 600 0 0 {name=l84 lab=pgate0}
C {lab_pin.sym} 1000 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1000 600 0 0 {name=l86 lab=vdd}
T {I0 tail copy at 1/33} 1010 640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1240 600 0 0 {name=N22 model=pmos_slvt nfin=13}
C {lab_pin.sym} 1260 630 0 0 {name=l87 lab=copy_d}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=pboost}
C {lab_pin.sym} 1260 570 0 0 {name=l89 lab=copy_x}
C {lab_pin.sym} 1260 600 0 0 {name=l90 lab=vdd}
C {sym/nfet.sym} 1500 600 0 0 {name=N23 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1520 570 0 0 {name=l91 lab=copy_d}
C {lab_pin.sym} 1480 600 0 0 {name=l92 lab=copy_d}
C {lab_pin.sym} 1520 630 0 0 {name=l93 lab=copy_mid}
C {lab_pin.sym} 1520 600 0 0 {name=l94 lab=vss}
T {copy diode} 1530 640 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 800 0 0 {name=N24 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 770 0 0 {name=l95 lab=copy_mid}
C {lab_pin.sym} 180 800 0 0 {name=l96 lab=copy_d}
C {lab_pin.sym} 220 830 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l98 lab=vss}
C {sym/nfet.sym} 460 800 0 0 {name=N25 model=nmos_lvt nfin=4}
C {lab_pin.sym} 480 770 0 0 {name=l99 lab=itail_copy}
C {lab_pin.sym} 440 800 0 0 {name=l100 lab=copy_d}
C {lab_pin.sym} 480 830 0 0 {name=l101 lab=out_mid}
C {lab_pin.sym} 480 800 0 0 {name=l102 lab=vss}
T {copy output sinks from the charge pump} 490 840 0 0 0.2 0.2 {}
C {sym/nfet.sym} 720 800 0 0 {name=N26 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 770 0 0 {name=l103 lab=out_mid}
C {lab_pin.sym} 700 800 0 0 {name=l104 lab=copy_d}
C {lab_pin.sym} 740 830 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 740 800 0 0 {name=l106 lab=vss}
C {sym/pfet.sym} 980 800 0 0 {name=N27 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1000 830 0 0 {name=l107 lab=kickb}
C {lab_pin.sym} 960 800 0 0 {name=l108 lab=kick}
C {lab_pin.sym} 1000 770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1000 800 0 0 {name=l110 lab=vdd}
C {sym/nfet.sym} 1240 800 0 0 {name=N28 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1260 770 0 0 {name=l111 lab=kickb}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=kick}
C {lab_pin.sym} 1260 830 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1260 800 0 0 {name=l114 lab=vss}
C {sym/pfet.sym} 1500 800 0 0 {name=N29 model=pmos_slvt nfin=48}
C {lab_pin.sym} 1520 830 0 0 {name=l115 lab=vring}
C {lab_pin.sym} 1480 800 0 0 {name=l116 lab=kickb}
C {lab_pin.sym} 1520 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l118 lab=vdd}
T {bypass, several mA into the ring} 1530 840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 1000 0 0 {name=N30 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 1030 0 0 {name=l119 lab=presetb}
C {lab_pin.sym} 180 1000 0 0 {name=l120 lab=preset}
C {lab_pin.sym} 220 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l122 lab=vdd}
C {sym/nfet.sym} 460 1000 0 0 {name=N31 model=nmos_rvt nfin=2}
C {lab_pin.sym} 480 970 0 0 {name=l123 lab=presetb}
C {lab_pin.sym} 440 1000 0 0 {name=l124 lab=preset}
C {lab_pin.sym} 480 1030 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 480 1000 0 0 {name=l126 lab=vss}
C {sym/pfet.sym} 720 1000 0 0 {name=N32 model=pmos_rvt nfin=24}
C {lab_pin.sym} 740 1030 0 0 {name=l127 lab=div_top}
C {lab_pin.sym} 700 1000 0 0 {name=l128 lab=presetb}
C {lab_pin.sym} 740 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 740 1000 0 0 {name=l130 lab=vdd}
T {regular Vth keeps the off leakage on vctrl low, wide for a stiff preset} 750 1040 0 0 0.2 0.2 {}
C {sym/res.sym} 980 1000 0 0 {name=R2 value=\{0.5k*rscale\}}
C {lab_pin.sym} 980 970 0 0 {name=l131 lab=div_top}
C {lab_pin.sym} 980 1030 0 0 {name=l132 lab=vctrl}
T {low resistance so the filter settles within 100 ns} 1010 1040 0 0 0.2 0.2 {}
C {sym/res.sym} 1240 1000 0 0 {name=R3 value=\{0.5k*rscale\}}
C {lab_pin.sym} 1240 970 0 0 {name=l133 lab=vctrl}
C {lab_pin.sym} 1240 1030 0 0 {name=l134 lab=div_bot}
C {sym/nfet.sym} 1500 1000 0 0 {name=N33 model=nmos_rvt nfin=24}
C {lab_pin.sym} 1520 970 0 0 {name=l135 lab=div_bot}
C {lab_pin.sym} 1480 1000 0 0 {name=l136 lab=preset}
C {lab_pin.sym} 1520 1030 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l138 lab=vss}
C {sym/cap.sym} 200 1400 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 200 1370 0 0 {name=l139 lab=ibias}
C {lab_pin.sym} 200 1430 0 0 {name=l140 lab=vss}
C {sym/cap.sym} 320 1400 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 320 1370 0 0 {name=l141 lab=ib_mid}
C {lab_pin.sym} 320 1430 0 0 {name=l142 lab=vss}
C {sym/cap.sym} 440 1400 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 440 1370 0 0 {name=l143 lab=i0_d}
C {lab_pin.sym} 440 1430 0 0 {name=l144 lab=vss}
C {sym/cap.sym} 560 1400 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 560 1370 0 0 {name=l145 lab=i0_mid}
C {lab_pin.sym} 560 1430 0 0 {name=l146 lab=vss}
C {sym/cap.sym} 680 1400 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 680 1370 0 0 {name=l147 lab=cas_mid}
C {lab_pin.sym} 680 1430 0 0 {name=l148 lab=vss}
C {sym/cap.sym} 800 1400 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 800 1370 0 0 {name=l149 lab=pgate0d}
C {lab_pin.sym} 800 1430 0 0 {name=l150 lab=vss}
C {sym/cap.sym} 920 1400 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 920 1370 0 0 {name=l151 lab=gm_mid}
C {lab_pin.sym} 920 1430 0 0 {name=l152 lab=vss}
C {sym/cap.sym} 1040 1400 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1040 1370 0 0 {name=l153 lab=gm_src}
C {lab_pin.sym} 1040 1430 0 0 {name=l154 lab=vss}
C {sym/cap.sym} 1160 1400 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1160 1370 0 0 {name=l155 lab=pboost}
C {lab_pin.sym} 1160 1430 0 0 {name=l156 lab=vss}
C {sym/cap.sym} 1280 1400 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1280 1370 0 0 {name=l157 lab=boost_d}
C {lab_pin.sym} 1280 1430 0 0 {name=l158 lab=vss}
C {sym/cap.sym} 1400 1400 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1400 1370 0 0 {name=l159 lab=boost_mid}
C {lab_pin.sym} 1400 1430 0 0 {name=l160 lab=vss}
C {sym/cap.sym} 1520 1400 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1520 1370 0 0 {name=l161 lab=tail_x}
C {lab_pin.sym} 1520 1430 0 0 {name=l162 lab=vss}
C {sym/cap.sym} 200 1520 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 200 1490 0 0 {name=l163 lab=pref}
C {lab_pin.sym} 200 1550 0 0 {name=l164 lab=vss}
C {sym/cap.sym} 320 1520 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 320 1490 0 0 {name=l165 lab=pref_d}
C {lab_pin.sym} 320 1550 0 0 {name=l166 lab=vss}
C {sym/cap.sym} 440 1520 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 440 1490 0 0 {name=l167 lab=pref_mid}
C {lab_pin.sym} 440 1550 0 0 {name=l168 lab=vss}
C {sym/cap.sym} 560 1520 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 560 1490 0 0 {name=l169 lab=ref_x}
C {lab_pin.sym} 560 1550 0 0 {name=l170 lab=vss}
C {sym/cap.sym} 680 1520 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 680 1490 0 0 {name=l171 lab=vring}
C {lab_pin.sym} 680 1550 0 0 {name=l172 lab=vss}
C {sym/cap.sym} 800 1520 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 800 1490 0 0 {name=l173 lab=copy_x}
C {lab_pin.sym} 800 1550 0 0 {name=l174 lab=vss}
C {sym/cap.sym} 920 1520 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 920 1490 0 0 {name=l175 lab=copy_d}
C {lab_pin.sym} 920 1550 0 0 {name=l176 lab=vss}
C {sym/cap.sym} 1040 1520 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1040 1490 0 0 {name=l177 lab=copy_mid}
C {lab_pin.sym} 1040 1550 0 0 {name=l178 lab=vss}
C {sym/cap.sym} 1160 1520 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 1160 1490 0 0 {name=l179 lab=itail_copy}
C {lab_pin.sym} 1160 1550 0 0 {name=l180 lab=vss}
C {sym/cap.sym} 1280 1520 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1280 1490 0 0 {name=l181 lab=out_mid}
C {lab_pin.sym} 1280 1550 0 0 {name=l182 lab=vss}
C {sym/cap.sym} 1400 1520 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1400 1490 0 0 {name=l183 lab=kickb}
C {lab_pin.sym} 1400 1550 0 0 {name=l184 lab=vss}
C {sym/cap.sym} 1520 1520 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1520 1490 0 0 {name=l185 lab=presetb}
C {lab_pin.sym} 1520 1550 0 0 {name=l186 lab=vss}
C {sym/cap.sym} 200 1640 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 200 1610 0 0 {name=l187 lab=div_top}
C {lab_pin.sym} 200 1670 0 0 {name=l188 lab=vss}
C {sym/cap.sym} 320 1640 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 320 1610 0 0 {name=l189 lab=div_bot}
C {lab_pin.sym} 320 1670 0 0 {name=l190 lab=vss}
C {sym/pfet.sym} 200 1800 0 0 {name=N34 model=pmos_slvt nfin=22}
C {lab_pin.sym} 220 1830 0 0 {name=l191 lab=refg_x}
C {lab_pin.sym} 180 1800 0 0 {name=l192 lab=pgm}
C {lab_pin.sym} 220 1770 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l194 lab=vdd}
T {Gm reference, carries the whole Gm current, same density as the I0 reference} 230 1840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 1800 0 0 {name=N35 model=pmos_slvt nfin=22}
C {lab_pin.sym} 480 1830 0 0 {name=l195 lab=pgm}
C {lab_pin.sym} 440 1800 0 0 {name=l196 lab=pref}
C {lab_pin.sym} 480 1770 0 0 {name=l197 lab=refg_x}
C {lab_pin.sym} 480 1800 0 0 {name=l198 lab=vdd}
T {cascode on the I0 reference's gate, so refg_x sits with ref_x} 490 1840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 720 1800 0 0 {name=N36 model=pmos_slvt nfin=99}
C {lab_pin.sym} 740 1830 0 0 {name=l199 lab=tail_x}
C {lab_pin.sym} 700 1800 0 0 {name=l200 lab=pgm}
C {lab_pin.sym} 740 1770 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 740 1800 0 0 {name=l202 lab=vdd}
T {Gm tail, 4.5 x the Gm reference: a low ratio keeps its unfiltered noise small} 750 1840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 1800 0 0 {name=N37 model=pmos_slvt nfin=3}
C {lab_pin.sym} 1000 1830 0 0 {name=l203 lab=copy_x}
C {lab_pin.sym} 960 1800 0 0 {name=l204 lab=pgm}
C {lab_pin.sym} 1000 1770 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1000 1800 0 0 {name=l206 lab=vdd}
T {Gm tail copy at 1/33, as the I0 copy} 1010 1840 0 0 0.2 0.2 {}
C {sym/res.sym} 1240 1800 0 0 {name=R4 value=\{6Meg*rscale\}}
C {lab_pin.sym} 1240 1770 0 0 {name=l207 lab=pgate0d}
C {lab_pin.sym} 1240 1830 0 0 {name=l208 lab=pgate0}
T {I0 gate filter, 27 kHz with C1, below 100 kHz at every corner} 1270 1840 0 0 0.2 0.2 {}
C {sym/cap.sym} 1500 1800 0 0 {name=C1 value=\{1p*cscale\}}
C {lab_pin.sym} 1500 1770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1500 1830 0 0 {name=l210 lab=pgate0}
T {to vdd, so the tail's gate follows supply ripple; I0 slews it within about 5 ns at power-up} 1530 1840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 2000 0 0 {name=N38 model=pmos_slvt nfin=32}
C {lab_pin.sym} 220 2030 0 0 {name=l211 lab=pgate0}
C {lab_pin.sym} 180 2000 0 0 {name=l212 lab=presetb}
C {lab_pin.sym} 220 1970 0 0 {name=l213 lab=pgate0d}
C {lab_pin.sym} 220 2000 0 0 {name=l214 lab=vdd}
T {filter bypass under preset, settles the I0 gate within a few ns; PMOS alone so its capacitance is to nodes that follow vdd} 230 2040 0 0 0.2 0.2 {}
C {sym/cap.sym} 440 1640 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 440 1610 0 0 {name=l219 lab=pgate0}
C {lab_pin.sym} 440 1670 0 0 {name=l220 lab=vss}
C {sym/cap.sym} 560 1640 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 560 1610 0 0 {name=l221 lab=pgm}
C {lab_pin.sym} 560 1670 0 0 {name=l222 lab=vss}
C {sym/cap.sym} 680 1640 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 680 1610 0 0 {name=l223 lab=refg_x}
C {lab_pin.sym} 680 1670 0 0 {name=l224 lab=vss}
