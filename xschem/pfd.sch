v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=fb}
C {opin.sym} -200 80 0 0 {name=p3 lab=up}
C {opin.sym} -200 120 0 0 {name=p4 lab=upb}
C {opin.sym} -200 160 0 0 {name=p5 lab=dn}
C {opin.sym} -200 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=N1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=up_arm}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {arm latch, set while the clock is low, LVT for a short reset} 230 40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 0 0 0 {name=N2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 480 30 0 0 {name=l5 lab=up_arm}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=up_armb}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 720 0 0 0 {name=N3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=up_arm}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=up_m1}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 980 0 0 0 {name=N4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=up_m1}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=up_armb}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vss}
C {sym/pfet.sym} 1240 0 0 0 {name=N5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1260 30 0 0 {name=l17 lab=up_armb}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=up_arm}
C {lab_pin.sym} 1260 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vdd}
C {sym/pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=up_armb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 1760 0 0 0 {name=N7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1780 -30 0 0 {name=l25 lab=up_armb}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=up_arm}
C {lab_pin.sym} 1780 30 0 0 {name=l27 lab=up_m2}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=vss}
C {sym/nfet.sym} 2020 0 0 0 {name=N8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2040 -30 0 0 {name=l29 lab=up_m2}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 2040 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2040 0 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 200 200 0 0 {name=N9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 230 0 0 {name=l33 lab=up_setb}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 220 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=vdd}
T {edge set, held off while rstb is low} 230 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 200 0 0 {name=N10 model=pmos_lvt nfin=2}
C {lab_pin.sym} 480 230 0 0 {name=l37 lab=up_setb}
C {lab_pin.sym} 440 200 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 480 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l40 lab=vdd}
C {sym/pfet.sym} 720 200 0 0 {name=N11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 230 0 0 {name=l41 lab=up_setb}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=up_arm}
C {lab_pin.sym} 740 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l44 lab=vdd}
C {sym/nfet.sym} 980 200 0 0 {name=N12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1000 170 0 0 {name=l45 lab=up_setb}
C {lab_pin.sym} 960 200 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 1000 230 0 0 {name=l47 lab=up_m3}
C {lab_pin.sym} 1000 200 0 0 {name=l48 lab=vss}
C {sym/nfet.sym} 1240 200 0 0 {name=N13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1260 170 0 0 {name=l49 lab=up_m3}
C {lab_pin.sym} 1220 200 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 1260 230 0 0 {name=l51 lab=up_m6}
C {lab_pin.sym} 1260 200 0 0 {name=l52 lab=vss}
C {sym/nfet.sym} 1500 200 0 0 {name=N14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=up_m6}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=up_arm}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
C {sym/pfet.sym} 1760 200 0 0 {name=N15 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 230 0 0 {name=l57 lab=up_q}
C {lab_pin.sym} 1740 200 0 0 {name=l58 lab=up_setb}
C {lab_pin.sym} 1780 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l60 lab=vdd}
T {output latch} 1790 240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2020 200 0 0 {name=N16 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2040 230 0 0 {name=l61 lab=up_q}
C {lab_pin.sym} 2000 200 0 0 {name=l62 lab=up_qb}
C {lab_pin.sym} 2040 170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2040 200 0 0 {name=l64 lab=vdd}
C {sym/nfet.sym} 200 400 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l65 lab=up_q}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=up_setb}
C {lab_pin.sym} 220 430 0 0 {name=l67 lab=up_m4}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=vss}
C {sym/nfet.sym} 460 400 0 0 {name=N18 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 370 0 0 {name=l69 lab=up_m4}
C {lab_pin.sym} 440 400 0 0 {name=l70 lab=up_qb}
C {lab_pin.sym} 480 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l72 lab=vss}
C {sym/pfet.sym} 720 400 0 0 {name=N19 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 430 0 0 {name=l73 lab=up_qb}
C {lab_pin.sym} 700 400 0 0 {name=l74 lab=up_q}
C {lab_pin.sym} 740 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l76 lab=vdd}
C {sym/pfet.sym} 980 400 0 0 {name=N20 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 430 0 0 {name=l77 lab=up_qb}
C {lab_pin.sym} 960 400 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 1000 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1000 400 0 0 {name=l80 lab=vdd}
C {sym/nfet.sym} 1240 400 0 0 {name=N21 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1260 370 0 0 {name=l81 lab=up_qb}
C {lab_pin.sym} 1220 400 0 0 {name=l82 lab=up_q}
C {lab_pin.sym} 1260 430 0 0 {name=l83 lab=up_m5}
C {lab_pin.sym} 1260 400 0 0 {name=l84 lab=vss}
C {sym/nfet.sym} 1500 400 0 0 {name=N22 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=up_m5}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=rstb}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vss}
C {sym/pfet.sym} 1760 400 0 0 {name=N23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 430 0 0 {name=l89 lab=up_n}
C {lab_pin.sym} 1740 400 0 0 {name=l90 lab=up_q}
C {lab_pin.sym} 1780 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l92 lab=vdd}
T {UP drivers pull down hard and up weakly, so the PMOS steering pair in the pump makes before it breaks} 1790 440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2020 400 0 0 {name=N24 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2040 370 0 0 {name=l93 lab=up_n}
C {lab_pin.sym} 2000 400 0 0 {name=l94 lab=up_q}
C {lab_pin.sym} 2040 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2040 400 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 200 600 0 0 {name=N25 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 630 0 0 {name=l97 lab=up}
C {lab_pin.sym} 180 600 0 0 {name=l98 lab=up_n}
C {lab_pin.sym} 220 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l100 lab=vdd}
C {sym/nfet.sym} 460 600 0 0 {name=N26 model=nmos_lvt nfin=4}
C {lab_pin.sym} 480 570 0 0 {name=l101 lab=up}
C {lab_pin.sym} 440 600 0 0 {name=l102 lab=up_n}
C {lab_pin.sym} 480 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l104 lab=vss}
C {sym/nfet.sym} 720 600 0 0 {name=N27 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 570 0 0 {name=l105 lab=upb}
C {lab_pin.sym} 700 600 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 740 630 0 0 {name=l107 lab=up_n}
C {lab_pin.sym} 740 600 0 0 {name=l108 lab=vss}
T {always-on pass gate, upb falls ahead of the weak rise of up} 750 640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 600 0 0 {name=N28 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 630 0 0 {name=l109 lab=upb}
C {lab_pin.sym} 960 600 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1000 570 0 0 {name=l111 lab=up_n}
C {lab_pin.sym} 1000 600 0 0 {name=l112 lab=vdd}
C {sym/pfet.sym} 1240 600 0 0 {name=N29 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1260 630 0 0 {name=l113 lab=dn_arm}
C {lab_pin.sym} 1220 600 0 0 {name=l114 lab=fb}
C {lab_pin.sym} 1260 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1260 600 0 0 {name=l116 lab=vdd}
T {arm latch, set while the clock is low, LVT for a short reset} 1270 640 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 600 0 0 {name=N30 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 630 0 0 {name=l117 lab=dn_arm}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=dn_armb}
C {lab_pin.sym} 1520 570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vdd}
C {sym/nfet.sym} 1760 600 0 0 {name=N31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1780 570 0 0 {name=l121 lab=dn_arm}
C {lab_pin.sym} 1740 600 0 0 {name=l122 lab=fb}
C {lab_pin.sym} 1780 630 0 0 {name=l123 lab=dn_m1}
C {lab_pin.sym} 1780 600 0 0 {name=l124 lab=vss}
C {sym/nfet.sym} 2020 600 0 0 {name=N32 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2040 570 0 0 {name=l125 lab=dn_m1}
C {lab_pin.sym} 2000 600 0 0 {name=l126 lab=dn_armb}
C {lab_pin.sym} 2040 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2040 600 0 0 {name=l128 lab=vss}
C {sym/pfet.sym} 200 800 0 0 {name=N33 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 830 0 0 {name=l129 lab=dn_armb}
C {lab_pin.sym} 180 800 0 0 {name=l130 lab=dn_arm}
C {lab_pin.sym} 220 770 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l132 lab=vdd}
C {sym/pfet.sym} 460 800 0 0 {name=N34 model=pmos_lvt nfin=2}
C {lab_pin.sym} 480 830 0 0 {name=l133 lab=dn_armb}
C {lab_pin.sym} 440 800 0 0 {name=l134 lab=rstb}
C {lab_pin.sym} 480 770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l136 lab=vdd}
C {sym/nfet.sym} 720 800 0 0 {name=N35 model=nmos_lvt nfin=2}
C {lab_pin.sym} 740 770 0 0 {name=l137 lab=dn_armb}
C {lab_pin.sym} 700 800 0 0 {name=l138 lab=dn_arm}
C {lab_pin.sym} 740 830 0 0 {name=l139 lab=dn_m2}
C {lab_pin.sym} 740 800 0 0 {name=l140 lab=vss}
C {sym/nfet.sym} 980 800 0 0 {name=N36 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1000 770 0 0 {name=l141 lab=dn_m2}
C {lab_pin.sym} 960 800 0 0 {name=l142 lab=rstb}
C {lab_pin.sym} 1000 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1000 800 0 0 {name=l144 lab=vss}
C {sym/pfet.sym} 1240 800 0 0 {name=N37 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1260 830 0 0 {name=l145 lab=dn_setb}
C {lab_pin.sym} 1220 800 0 0 {name=l146 lab=fb}
C {lab_pin.sym} 1260 770 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l148 lab=vdd}
T {edge set, held off while rstb is low} 1270 840 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1500 800 0 0 {name=N38 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1520 830 0 0 {name=l149 lab=dn_setb}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=rstb}
C {lab_pin.sym} 1520 770 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=vdd}
C {sym/pfet.sym} 1760 800 0 0 {name=N39 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 830 0 0 {name=l153 lab=dn_setb}
C {lab_pin.sym} 1740 800 0 0 {name=l154 lab=dn_arm}
C {lab_pin.sym} 1780 770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l156 lab=vdd}
C {sym/nfet.sym} 2020 800 0 0 {name=N40 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2040 770 0 0 {name=l157 lab=dn_setb}
C {lab_pin.sym} 2000 800 0 0 {name=l158 lab=fb}
C {lab_pin.sym} 2040 830 0 0 {name=l159 lab=dn_m3}
C {lab_pin.sym} 2040 800 0 0 {name=l160 lab=vss}
C {sym/nfet.sym} 200 1000 0 0 {name=N41 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 970 0 0 {name=l161 lab=dn_m3}
C {lab_pin.sym} 180 1000 0 0 {name=l162 lab=rstb}
C {lab_pin.sym} 220 1030 0 0 {name=l163 lab=dn_m6}
C {lab_pin.sym} 220 1000 0 0 {name=l164 lab=vss}
C {sym/nfet.sym} 460 1000 0 0 {name=N42 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 970 0 0 {name=l165 lab=dn_m6}
C {lab_pin.sym} 440 1000 0 0 {name=l166 lab=dn_arm}
C {lab_pin.sym} 480 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 480 1000 0 0 {name=l168 lab=vss}
C {sym/pfet.sym} 720 1000 0 0 {name=N43 model=pmos_lvt nfin=2}
C {lab_pin.sym} 740 1030 0 0 {name=l169 lab=dn_q}
C {lab_pin.sym} 700 1000 0 0 {name=l170 lab=dn_setb}
C {lab_pin.sym} 740 970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 740 1000 0 0 {name=l172 lab=vdd}
T {output latch} 750 1040 0 0 0.2 0.2 {}
C {sym/pfet.sym} 980 1000 0 0 {name=N44 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1000 1030 0 0 {name=l173 lab=dn_q}
C {lab_pin.sym} 960 1000 0 0 {name=l174 lab=dn_qb}
C {lab_pin.sym} 1000 970 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1000 1000 0 0 {name=l176 lab=vdd}
C {sym/nfet.sym} 1240 1000 0 0 {name=N45 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1260 970 0 0 {name=l177 lab=dn_q}
C {lab_pin.sym} 1220 1000 0 0 {name=l178 lab=dn_setb}
C {lab_pin.sym} 1260 1030 0 0 {name=l179 lab=dn_m4}
C {lab_pin.sym} 1260 1000 0 0 {name=l180 lab=vss}
C {sym/nfet.sym} 1500 1000 0 0 {name=N46 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=dn_m4}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=dn_qb}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=vss}
C {sym/pfet.sym} 1760 1000 0 0 {name=N47 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1780 1030 0 0 {name=l185 lab=dn_qb}
C {lab_pin.sym} 1740 1000 0 0 {name=l186 lab=dn_q}
C {lab_pin.sym} 1780 970 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l188 lab=vdd}
C {sym/pfet.sym} 2020 1000 0 0 {name=N48 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2040 1030 0 0 {name=l189 lab=dn_qb}
C {lab_pin.sym} 2000 1000 0 0 {name=l190 lab=rstb}
C {lab_pin.sym} 2040 970 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2040 1000 0 0 {name=l192 lab=vdd}
C {sym/nfet.sym} 200 1200 0 0 {name=N49 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 1170 0 0 {name=l193 lab=dn_qb}
C {lab_pin.sym} 180 1200 0 0 {name=l194 lab=dn_q}
C {lab_pin.sym} 220 1230 0 0 {name=l195 lab=dn_m5}
C {lab_pin.sym} 220 1200 0 0 {name=l196 lab=vss}
C {sym/nfet.sym} 460 1200 0 0 {name=N50 model=nmos_lvt nfin=2}
C {lab_pin.sym} 480 1170 0 0 {name=l197 lab=dn_m5}
C {lab_pin.sym} 440 1200 0 0 {name=l198 lab=rstb}
C {lab_pin.sym} 480 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l200 lab=vss}
C {sym/pfet.sym} 720 1200 0 0 {name=N51 model=pmos_lvt nfin=4}
C {lab_pin.sym} 740 1230 0 0 {name=l201 lab=dn_n}
C {lab_pin.sym} 700 1200 0 0 {name=l202 lab=dn_q}
C {lab_pin.sym} 740 1170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l204 lab=vdd}
T {DOWN drivers pull up hard and down weakly, so the NMOS steering pair makes before it breaks} 750 1240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 1200 0 0 {name=N52 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1000 1170 0 0 {name=l205 lab=dn_n}
C {lab_pin.sym} 960 1200 0 0 {name=l206 lab=dn_q}
C {lab_pin.sym} 1000 1230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1000 1200 0 0 {name=l208 lab=vss}
C {sym/pfet.sym} 1240 1200 0 0 {name=N53 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1260 1230 0 0 {name=l209 lab=dn}
C {lab_pin.sym} 1220 1200 0 0 {name=l210 lab=dn_n}
C {lab_pin.sym} 1260 1170 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1260 1200 0 0 {name=l212 lab=vdd}
C {sym/nfet.sym} 1500 1200 0 0 {name=N54 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l213 lab=dn}
C {lab_pin.sym} 1480 1200 0 0 {name=l214 lab=dn_n}
C {lab_pin.sym} 1520 1230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l216 lab=vss}
C {sym/nfet.sym} 1760 1200 0 0 {name=N55 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1780 1170 0 0 {name=l217 lab=dnb}
C {lab_pin.sym} 1740 1200 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1780 1230 0 0 {name=l219 lab=dn_n}
C {lab_pin.sym} 1780 1200 0 0 {name=l220 lab=vss}
T {always-on pass gate, dnb rises ahead of the weak fall of dn} 1790 1240 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2020 1200 0 0 {name=N56 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2040 1230 0 0 {name=l221 lab=dnb}
C {lab_pin.sym} 2000 1200 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 2040 1170 0 0 {name=l223 lab=dn_n}
C {lab_pin.sym} 2040 1200 0 0 {name=l224 lab=vdd}
C {sym/pfet.sym} 200 1400 0 0 {name=N57 model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 1430 0 0 {name=l225 lab=rstb}
C {lab_pin.sym} 180 1400 0 0 {name=l226 lab=up_q}
C {lab_pin.sym} 220 1370 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l228 lab=vdd}
T {reset when both outputs are high, 4 fins for a fanout of 12 gates} 230 1440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 460 1400 0 0 {name=N58 model=pmos_lvt nfin=4}
C {lab_pin.sym} 480 1430 0 0 {name=l229 lab=rstb}
C {lab_pin.sym} 440 1400 0 0 {name=l230 lab=dn_q}
C {lab_pin.sym} 480 1370 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 480 1400 0 0 {name=l232 lab=vdd}
C {sym/nfet.sym} 720 1400 0 0 {name=N59 model=nmos_lvt nfin=4}
C {lab_pin.sym} 740 1370 0 0 {name=l233 lab=rstb}
C {lab_pin.sym} 700 1400 0 0 {name=l234 lab=up_q}
C {lab_pin.sym} 740 1430 0 0 {name=l235 lab=rst_m}
C {lab_pin.sym} 740 1400 0 0 {name=l236 lab=vss}
C {sym/nfet.sym} 980 1400 0 0 {name=N60 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1000 1370 0 0 {name=l237 lab=rst_m}
C {lab_pin.sym} 960 1400 0 0 {name=l238 lab=dn_q}
C {lab_pin.sym} 1000 1430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1000 1400 0 0 {name=l240 lab=vss}
C {sym/cap.sym} 200 1800 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 200 1770 0 0 {name=l241 lab=up_arm}
C {lab_pin.sym} 200 1830 0 0 {name=l242 lab=vss}
C {sym/cap.sym} 320 1800 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 320 1770 0 0 {name=l243 lab=up_armb}
C {lab_pin.sym} 320 1830 0 0 {name=l244 lab=vss}
C {sym/cap.sym} 440 1800 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 440 1770 0 0 {name=l245 lab=up_m1}
C {lab_pin.sym} 440 1830 0 0 {name=l246 lab=vss}
C {sym/cap.sym} 560 1800 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 560 1770 0 0 {name=l247 lab=rstb}
C {lab_pin.sym} 560 1830 0 0 {name=l248 lab=vss}
C {sym/cap.sym} 680 1800 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 680 1770 0 0 {name=l249 lab=up_m2}
C {lab_pin.sym} 680 1830 0 0 {name=l250 lab=vss}
C {sym/cap.sym} 800 1800 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 800 1770 0 0 {name=l251 lab=up_setb}
C {lab_pin.sym} 800 1830 0 0 {name=l252 lab=vss}
C {sym/cap.sym} 920 1800 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 920 1770 0 0 {name=l253 lab=up_m3}
C {lab_pin.sym} 920 1830 0 0 {name=l254 lab=vss}
C {sym/cap.sym} 1040 1800 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 1040 1770 0 0 {name=l255 lab=up_m6}
C {lab_pin.sym} 1040 1830 0 0 {name=l256 lab=vss}
C {sym/cap.sym} 1160 1800 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 1160 1770 0 0 {name=l257 lab=up_q}
C {lab_pin.sym} 1160 1830 0 0 {name=l258 lab=vss}
C {sym/cap.sym} 1280 1800 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 1280 1770 0 0 {name=l259 lab=up_qb}
C {lab_pin.sym} 1280 1830 0 0 {name=l260 lab=vss}
C {sym/cap.sym} 1400 1800 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 1400 1770 0 0 {name=l261 lab=up_m4}
C {lab_pin.sym} 1400 1830 0 0 {name=l262 lab=vss}
C {sym/cap.sym} 1520 1800 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 1520 1770 0 0 {name=l263 lab=up_m5}
C {lab_pin.sym} 1520 1830 0 0 {name=l264 lab=vss}
C {sym/cap.sym} 200 1920 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 200 1890 0 0 {name=l265 lab=up_n}
C {lab_pin.sym} 200 1950 0 0 {name=l266 lab=vss}
C {sym/cap.sym} 320 1920 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 320 1890 0 0 {name=l267 lab=up}
C {lab_pin.sym} 320 1950 0 0 {name=l268 lab=vss}
C {sym/cap.sym} 440 1920 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 440 1890 0 0 {name=l269 lab=upb}
C {lab_pin.sym} 440 1950 0 0 {name=l270 lab=vss}
C {sym/cap.sym} 560 1920 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 560 1890 0 0 {name=l271 lab=dn_arm}
C {lab_pin.sym} 560 1950 0 0 {name=l272 lab=vss}
C {sym/cap.sym} 680 1920 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 680 1890 0 0 {name=l273 lab=dn_armb}
C {lab_pin.sym} 680 1950 0 0 {name=l274 lab=vss}
C {sym/cap.sym} 800 1920 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 800 1890 0 0 {name=l275 lab=dn_m1}
C {lab_pin.sym} 800 1950 0 0 {name=l276 lab=vss}
C {sym/cap.sym} 920 1920 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 920 1890 0 0 {name=l277 lab=dn_m2}
C {lab_pin.sym} 920 1950 0 0 {name=l278 lab=vss}
C {sym/cap.sym} 1040 1920 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1040 1890 0 0 {name=l279 lab=dn_setb}
C {lab_pin.sym} 1040 1950 0 0 {name=l280 lab=vss}
C {sym/cap.sym} 1160 1920 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 1160 1890 0 0 {name=l281 lab=dn_m3}
C {lab_pin.sym} 1160 1950 0 0 {name=l282 lab=vss}
C {sym/cap.sym} 1280 1920 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1280 1890 0 0 {name=l283 lab=dn_m6}
C {lab_pin.sym} 1280 1950 0 0 {name=l284 lab=vss}
C {sym/cap.sym} 1400 1920 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1400 1890 0 0 {name=l285 lab=dn_q}
C {lab_pin.sym} 1400 1950 0 0 {name=l286 lab=vss}
C {sym/cap.sym} 1520 1920 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 1520 1890 0 0 {name=l287 lab=dn_qb}
C {lab_pin.sym} 1520 1950 0 0 {name=l288 lab=vss}
C {sym/cap.sym} 200 2040 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 200 2010 0 0 {name=l289 lab=dn_m4}
C {lab_pin.sym} 200 2070 0 0 {name=l290 lab=vss}
C {sym/cap.sym} 320 2040 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 320 2010 0 0 {name=l291 lab=dn_m5}
C {lab_pin.sym} 320 2070 0 0 {name=l292 lab=vss}
C {sym/cap.sym} 440 2040 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 440 2010 0 0 {name=l293 lab=dn_n}
C {lab_pin.sym} 440 2070 0 0 {name=l294 lab=vss}
C {sym/cap.sym} 560 2040 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 560 2010 0 0 {name=l295 lab=dn}
C {lab_pin.sym} 560 2070 0 0 {name=l296 lab=vss}
C {sym/cap.sym} 680 2040 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 680 2010 0 0 {name=l297 lab=dnb}
C {lab_pin.sym} 680 2070 0 0 {name=l298 lab=vss}
C {sym/cap.sym} 800 2040 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 800 2010 0 0 {name=l299 lab=rst_m}
C {lab_pin.sym} 800 2070 0 0 {name=l300 lab=vss}
