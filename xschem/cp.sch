v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=up}
C {ipin.sym} -200 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -200 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -200 120 0 0 {name=p4 lab=dnb}
C {iopin.sym} -200 160 0 0 {name=p5 lab=itail_copy}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vctrl}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=N1 model=pmos_lvt nfin=16}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=ref_mid}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=itail_copy}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {PMOS diode, two gates in series} 230 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 0 0 0 {name=N2 model=pmos_lvt nfin=16}
C {lab_pin.sym} 480 30 0 0 {name=l5 lab=itail_copy}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=itail_copy}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=ref_mid}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vdd}
C {sym/pfet.sym} 720 0 0 0 {name=N3 model=pmos_lvt nfin=16}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=up_mid}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=itail_copy}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {UP source 1:1} 750 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 0 0 0 {name=N4 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=up_src}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=itail_copy}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=up_mid}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vdd}
C {sym/pfet.sym} 1240 0 0 0 {name=N5 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1260 30 0 0 {name=l17 lab=copy_mid}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=itail_copy}
C {lab_pin.sym} 1260 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vdd}
T {copy for the amplifier tails} 1270 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=itail_copy}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=copy_mid}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 200 200 0 0 {name=N7 model=nmos_lvt nfin=8}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=diode_mid}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 460 200 0 0 {name=N8 model=nmos_lvt nfin=8}
C {lab_pin.sym} 480 170 0 0 {name=l29 lab=diode_mid}
C {lab_pin.sym} 440 200 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 480 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 720 200 0 0 {name=N9 model=pmos_lvt nfin=16}
C {lab_pin.sym} 740 230 0 0 {name=l33 lab=rep_mid}
C {lab_pin.sym} 700 200 0 0 {name=l34 lab=itail_copy}
C {lab_pin.sym} 740 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l36 lab=vdd}
T {replica of the UP source and its switch} 750 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 200 0 0 {name=N10 model=pmos_lvt nfin=16}
C {lab_pin.sym} 1000 230 0 0 {name=l37 lab=rep_p}
C {lab_pin.sym} 960 200 0 0 {name=l38 lab=itail_copy}
C {lab_pin.sym} 1000 170 0 0 {name=l39 lab=rep_mid}
C {lab_pin.sym} 1000 200 0 0 {name=l40 lab=vdd}
C {sym/pfet.sym} 1240 200 0 0 {name=N11 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1260 230 0 0 {name=l41 lab=rep}
C {lab_pin.sym} 1220 200 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1260 170 0 0 {name=l43 lab=rep_p}
C {lab_pin.sym} 1260 200 0 0 {name=l44 lab=vdd}
T {always-on switch replicas} 1270 240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1500 200 0 0 {name=N12 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=rep}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=rep_n}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
C {sym/nfet.sym} 200 400 0 0 {name=N13 model=nmos_lvt nfin=8}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=rep_n}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=nctl}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=rep_nmid}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=vss}
T {replica DOWN sink} 230 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 460 400 0 0 {name=N14 model=nmos_lvt nfin=8}
C {lab_pin.sym} 480 370 0 0 {name=l53 lab=rep_nmid}
C {lab_pin.sym} 440 400 0 0 {name=l54 lab=nctl}
C {lab_pin.sym} 480 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 720 400 0 0 {name=N15 model=nmos_rvt nfin=8}
C {lab_pin.sym} 740 370 0 0 {name=l57 lab=match_x}
C {lab_pin.sym} 700 400 0 0 {name=l58 lab=rep}
C {lab_pin.sym} 740 430 0 0 {name=l59 lab=match_tail}
C {lab_pin.sym} 740 400 0 0 {name=l60 lab=vss}
T {sets the DOWN sink so that the replica node sits at vctrl; regular Vt keeps its tail node high enough for the output at vctrl 0.5 V when fast and hot} 750 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 400 0 0 {name=N16 model=nmos_rvt nfin=8}
C {lab_pin.sym} 1000 370 0 0 {name=l61 lab=nctl}
C {lab_pin.sym} 960 400 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 1000 430 0 0 {name=l63 lab=match_tail}
C {lab_pin.sym} 1000 400 0 0 {name=l64 lab=vss}
C {sym/pfet.sym} 1240 400 0 0 {name=N17 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1260 430 0 0 {name=l65 lab=match_x}
C {lab_pin.sym} 1220 400 0 0 {name=l66 lab=match_x}
C {lab_pin.sym} 1260 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l68 lab=vdd}
C {sym/pfet.sym} 1500 400 0 0 {name=N18 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1520 430 0 0 {name=l69 lab=nctl}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=match_x}
C {lab_pin.sym} 1520 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=vdd}
C {sym/nfet.sym} 200 600 0 0 {name=N19 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=match_tail}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=match_mid}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=vss}
C {sym/nfet.sym} 460 600 0 0 {name=N20 model=nmos_lvt nfin=4}
C {lab_pin.sym} 480 570 0 0 {name=l77 lab=match_mid}
C {lab_pin.sym} 440 600 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 480 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l80 lab=vss}
C {sym/cap.sym} 720 600 0 0 {name=C1 value=\{400f*cscale\}}
C {lab_pin.sym} 720 570 0 0 {name=l81 lab=nctl}
C {lab_pin.sym} 720 630 0 0 {name=l82 lab=vss}
T {dominant pole of the matching loop} 750 640 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 600 0 0 {name=N21 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1000 570 0 0 {name=l83 lab=dn_src}
C {lab_pin.sym} 960 600 0 0 {name=l84 lab=nctl}
C {lab_pin.sym} 1000 630 0 0 {name=l85 lab=dn_mid}
C {lab_pin.sym} 1000 600 0 0 {name=l86 lab=vss}
T {DOWN sink, same gate as the replica} 1010 640 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1240 600 0 0 {name=N22 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1260 570 0 0 {name=l87 lab=dn_mid}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=nctl}
C {lab_pin.sym} 1260 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1260 600 0 0 {name=l90 lab=vss}
C {sym/pfet.sym} 1500 600 0 0 {name=N23 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1520 630 0 0 {name=l91 lab=vctrl}
C {lab_pin.sym} 1480 600 0 0 {name=l92 lab=upb}
C {lab_pin.sym} 1520 570 0 0 {name=l93 lab=up_src}
C {lab_pin.sym} 1520 600 0 0 {name=l94 lab=vdd}
T {steering, low Vth for headroom} 1530 640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 800 0 0 {name=N24 model=pmos_slvt nfin=16}
C {lab_pin.sym} 220 830 0 0 {name=l95 lab=dump}
C {lab_pin.sym} 180 800 0 0 {name=l96 lab=up}
C {lab_pin.sym} 220 770 0 0 {name=l97 lab=up_src}
C {lab_pin.sym} 220 800 0 0 {name=l98 lab=vdd}
C {sym/nfet.sym} 460 800 0 0 {name=N25 model=nmos_slvt nfin=16}
C {lab_pin.sym} 480 770 0 0 {name=l99 lab=vctrl}
C {lab_pin.sym} 440 800 0 0 {name=l100 lab=dn}
C {lab_pin.sym} 480 830 0 0 {name=l101 lab=dn_src}
C {lab_pin.sym} 480 800 0 0 {name=l102 lab=vss}
C {sym/nfet.sym} 720 800 0 0 {name=N26 model=nmos_slvt nfin=16}
C {lab_pin.sym} 740 770 0 0 {name=l103 lab=dump}
C {lab_pin.sym} 700 800 0 0 {name=l104 lab=dnb}
C {lab_pin.sym} 740 830 0 0 {name=l105 lab=dn_src}
C {lab_pin.sym} 740 800 0 0 {name=l106 lab=vss}
C {sym/nfet.sym} 980 800 0 0 {name=N27 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1000 770 0 0 {name=l107 lab=nbuf_x}
C {lab_pin.sym} 960 800 0 0 {name=l108 lab=vctrl}
C {lab_pin.sym} 1000 830 0 0 {name=l109 lab=nbuf_tail}
C {lab_pin.sym} 1000 800 0 0 {name=l110 lab=vss}
T {unity gain, NMOS half works at the top of the window} 1010 840 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1240 800 0 0 {name=N28 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1260 770 0 0 {name=l111 lab=dump}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=dump}
C {lab_pin.sym} 1260 830 0 0 {name=l113 lab=nbuf_tail}
C {lab_pin.sym} 1260 800 0 0 {name=l114 lab=vss}
C {sym/pfet.sym} 1500 800 0 0 {name=N29 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1520 830 0 0 {name=l115 lab=nbuf_x}
C {lab_pin.sym} 1480 800 0 0 {name=l116 lab=nbuf_x}
C {lab_pin.sym} 1520 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l118 lab=vdd}
C {sym/pfet.sym} 200 1000 0 0 {name=N30 model=pmos_lvt nfin=8}
C {lab_pin.sym} 220 1030 0 0 {name=l119 lab=dump}
C {lab_pin.sym} 180 1000 0 0 {name=l120 lab=nbuf_x}
C {lab_pin.sym} 220 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l122 lab=vdd}
C {sym/nfet.sym} 460 1000 0 0 {name=N31 model=nmos_lvt nfin=12}
C {lab_pin.sym} 480 970 0 0 {name=l123 lab=nbuf_tail}
C {lab_pin.sym} 440 1000 0 0 {name=l124 lab=nbias}
C {lab_pin.sym} 480 1030 0 0 {name=l125 lab=nbuf_mid}
C {lab_pin.sym} 480 1000 0 0 {name=l126 lab=vss}
C {sym/nfet.sym} 720 1000 0 0 {name=N32 model=nmos_lvt nfin=12}
C {lab_pin.sym} 740 970 0 0 {name=l127 lab=nbuf_mid}
C {lab_pin.sym} 700 1000 0 0 {name=l128 lab=nbias}
C {lab_pin.sym} 740 1030 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 740 1000 0 0 {name=l130 lab=vss}
C {sym/pfet.sym} 980 1000 0 0 {name=N33 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1000 1030 0 0 {name=l131 lab=pbuf_x}
C {lab_pin.sym} 960 1000 0 0 {name=l132 lab=vctrl}
C {lab_pin.sym} 1000 970 0 0 {name=l133 lab=pbuf_tail}
C {lab_pin.sym} 1000 1000 0 0 {name=l134 lab=vdd}
T {PMOS half works at the bottom of the window} 1010 1040 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1240 1000 0 0 {name=N34 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1260 1030 0 0 {name=l135 lab=dump}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 lab=dump}
C {lab_pin.sym} 1260 970 0 0 {name=l137 lab=pbuf_tail}
C {lab_pin.sym} 1260 1000 0 0 {name=l138 lab=vdd}
C {sym/nfet.sym} 1500 1000 0 0 {name=N35 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1520 970 0 0 {name=l139 lab=pbuf_x}
C {lab_pin.sym} 1480 1000 0 0 {name=l140 lab=pbuf_x}
C {lab_pin.sym} 1520 1030 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l142 lab=vss}
C {sym/nfet.sym} 200 1200 0 0 {name=N36 model=nmos_lvt nfin=8}
C {lab_pin.sym} 220 1170 0 0 {name=l143 lab=dump}
C {lab_pin.sym} 180 1200 0 0 {name=l144 lab=pbuf_x}
C {lab_pin.sym} 220 1230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l146 lab=vss}
C {sym/pfet.sym} 460 1200 0 0 {name=N37 model=pmos_lvt nfin=24}
C {lab_pin.sym} 480 1230 0 0 {name=l147 lab=pbuf_mid}
C {lab_pin.sym} 440 1200 0 0 {name=l148 lab=itail_copy}
C {lab_pin.sym} 480 1170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l150 lab=vdd}
C {sym/pfet.sym} 720 1200 0 0 {name=N38 model=pmos_lvt nfin=24}
C {lab_pin.sym} 740 1230 0 0 {name=l151 lab=pbuf_tail}
C {lab_pin.sym} 700 1200 0 0 {name=l152 lab=itail_copy}
C {lab_pin.sym} 740 1170 0 0 {name=l153 lab=pbuf_mid}
C {lab_pin.sym} 740 1200 0 0 {name=l154 lab=vdd}
C {sym/cap.sym} 200 1600 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 200 1570 0 0 {name=l155 lab=ref_mid}
C {lab_pin.sym} 200 1630 0 0 {name=l156 lab=vss}
C {sym/cap.sym} 320 1600 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 320 1570 0 0 {name=l157 lab=itail_copy}
C {lab_pin.sym} 320 1630 0 0 {name=l158 lab=vss}
C {sym/cap.sym} 440 1600 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 440 1570 0 0 {name=l159 lab=up_mid}
C {lab_pin.sym} 440 1630 0 0 {name=l160 lab=vss}
C {sym/cap.sym} 560 1600 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 560 1570 0 0 {name=l161 lab=up_src}
C {lab_pin.sym} 560 1630 0 0 {name=l162 lab=vss}
C {sym/cap.sym} 680 1600 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 680 1570 0 0 {name=l163 lab=copy_mid}
C {lab_pin.sym} 680 1630 0 0 {name=l164 lab=vss}
C {sym/cap.sym} 800 1600 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 800 1570 0 0 {name=l165 lab=nbias}
C {lab_pin.sym} 800 1630 0 0 {name=l166 lab=vss}
C {sym/cap.sym} 920 1600 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 920 1570 0 0 {name=l167 lab=diode_mid}
C {lab_pin.sym} 920 1630 0 0 {name=l168 lab=vss}
C {sym/cap.sym} 1040 1600 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1040 1570 0 0 {name=l169 lab=rep_mid}
C {lab_pin.sym} 1040 1630 0 0 {name=l170 lab=vss}
C {sym/cap.sym} 1160 1600 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1160 1570 0 0 {name=l171 lab=rep_p}
C {lab_pin.sym} 1160 1630 0 0 {name=l172 lab=vss}
C {sym/cap.sym} 1280 1600 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1280 1570 0 0 {name=l173 lab=rep}
C {lab_pin.sym} 1280 1630 0 0 {name=l174 lab=vss}
C {sym/cap.sym} 1400 1600 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1400 1570 0 0 {name=l175 lab=rep_n}
C {lab_pin.sym} 1400 1630 0 0 {name=l176 lab=vss}
C {sym/cap.sym} 1520 1600 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1520 1570 0 0 {name=l177 lab=nctl}
C {lab_pin.sym} 1520 1630 0 0 {name=l178 lab=vss}
C {sym/cap.sym} 200 1720 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 200 1690 0 0 {name=l179 lab=rep_nmid}
C {lab_pin.sym} 200 1750 0 0 {name=l180 lab=vss}
C {sym/cap.sym} 320 1720 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 320 1690 0 0 {name=l181 lab=match_x}
C {lab_pin.sym} 320 1750 0 0 {name=l182 lab=vss}
C {sym/cap.sym} 440 1720 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 440 1690 0 0 {name=l183 lab=match_tail}
C {lab_pin.sym} 440 1750 0 0 {name=l184 lab=vss}
C {sym/cap.sym} 560 1720 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 560 1690 0 0 {name=l185 lab=vctrl}
C {lab_pin.sym} 560 1750 0 0 {name=l186 lab=vss}
C {sym/cap.sym} 680 1720 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 680 1690 0 0 {name=l187 lab=match_mid}
C {lab_pin.sym} 680 1750 0 0 {name=l188 lab=vss}
C {sym/cap.sym} 800 1720 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 800 1690 0 0 {name=l189 lab=dn_src}
C {lab_pin.sym} 800 1750 0 0 {name=l190 lab=vss}
C {sym/cap.sym} 920 1720 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 920 1690 0 0 {name=l191 lab=dn_mid}
C {lab_pin.sym} 920 1750 0 0 {name=l192 lab=vss}
C {sym/cap.sym} 1040 1720 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1040 1690 0 0 {name=l193 lab=dump}
C {lab_pin.sym} 1040 1750 0 0 {name=l194 lab=vss}
C {sym/cap.sym} 1160 1720 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 1160 1690 0 0 {name=l195 lab=nbuf_x}
C {lab_pin.sym} 1160 1750 0 0 {name=l196 lab=vss}
C {sym/cap.sym} 1280 1720 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1280 1690 0 0 {name=l197 lab=nbuf_tail}
C {lab_pin.sym} 1280 1750 0 0 {name=l198 lab=vss}
C {sym/cap.sym} 1400 1720 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1400 1690 0 0 {name=l199 lab=nbuf_mid}
C {lab_pin.sym} 1400 1750 0 0 {name=l200 lab=vss}
C {sym/cap.sym} 1520 1720 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1520 1690 0 0 {name=l201 lab=pbuf_x}
C {lab_pin.sym} 1520 1750 0 0 {name=l202 lab=vss}
C {sym/cap.sym} 200 1840 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 200 1810 0 0 {name=l203 lab=pbuf_tail}
C {lab_pin.sym} 200 1870 0 0 {name=l204 lab=vss}
C {sym/cap.sym} 320 1840 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 320 1810 0 0 {name=l205 lab=pbuf_mid}
C {lab_pin.sym} 320 1870 0 0 {name=l206 lab=vss}
