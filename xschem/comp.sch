v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 120 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 160 0 0 {name=p4 lab=clk}
C {opin.sym} -400 200 0 0 {name=p5 lab=out}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=swapb}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=swap}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=N2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 30 0 0 {name=l12 lab=swapb}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=swap}
C {lab_pin.sym} 220 0 0 0 {name=l15 lab=vdd}
C {sym/nfet.sym} 400 0 0 0 {name=N3 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=swapb}
C {lab_pin.sym} 420 0 0 0 {name=l19 lab=vss}
T {straight path when swap is low} 340 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 0 0 0 {name=N4 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 30 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=gp}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=swap}
C {lab_pin.sym} 620 0 0 0 {name=l23 lab=vdd}
C {sym/nfet.sym} 800 0 0 0 {name=N5 model=nmos_rvt nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=gn}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} 820 0 0 0 {name=l27 lab=vss}
C {sym/pfet.sym} 1000 0 0 0 {name=N6 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1020 30 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 1020 0 0 0 {name=l31 lab=vdd}
C {sym/nfet.sym} 1200 0 0 0 {name=N7 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l32 lab=inp}
C {lab_pin.sym} 1220 30 0 0 {name=l33 lab=gn}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=swap}
C {lab_pin.sym} 1220 0 0 0 {name=l35 lab=vss}
T {crossed path when swap is high} 1140 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 0 0 0 {name=N8 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 30 0 0 {name=l36 lab=inp}
C {lab_pin.sym} 1420 -30 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=swapb}
C {lab_pin.sym} 1420 0 0 0 {name=l39 lab=vdd}
C {sym/nfet.sym} 0 260 0 0 {name=N9 model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 230 0 0 {name=l40 lab=inn}
C {lab_pin.sym} 20 290 0 0 {name=l41 lab=gp}
C {lab_pin.sym} -20 260 0 0 {name=l42 lab=swap}
C {lab_pin.sym} 20 260 0 0 {name=l43 lab=vss}
C {sym/pfet.sym} 200 260 0 0 {name=N10 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=l44 lab=inn}
C {lab_pin.sym} 220 230 0 0 {name=l45 lab=gp}
C {lab_pin.sym} 180 260 0 0 {name=l46 lab=swapb}
C {lab_pin.sym} 220 260 0 0 {name=l47 lab=vdd}
C {sym/nfet.sym} 400 260 0 0 {name=N11 model=nmos_rvt nfin=6}
C {lab_pin.sym} 420 230 0 0 {name=l48 lab=tail}
C {lab_pin.sym} 420 290 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 420 260 0 0 {name=l51 lab=vss}
T {tail} 340 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 600 260 0 0 {name=N12 model=nmos_lvt nfin=8}
C {lab_pin.sym} 620 230 0 0 {name=l52 lab=dp}
C {lab_pin.sym} 620 290 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 580 260 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 620 260 0 0 {name=l55 lab=vss}
T {8 fins for 10 mV offset sigma, lvt for headroom at mid-supply} 540 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 260 0 0 {name=N13 model=nmos_lvt nfin=8}
C {lab_pin.sym} 820 230 0 0 {name=l56 lab=dn}
C {lab_pin.sym} 820 290 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 780 260 0 0 {name=l58 lab=gn}
C {lab_pin.sym} 820 260 0 0 {name=l59 lab=vss}
C {sym/nfet.sym} 1000 260 0 0 {name=N14 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1020 230 0 0 {name=l60 lab=outp}
C {lab_pin.sym} 1020 290 0 0 {name=l61 lab=dp}
C {lab_pin.sym} 980 260 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1020 260 0 0 {name=l63 lab=vss}
T {latch} 940 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 260 0 0 {name=N15 model=nmos_rvt nfin=4}
C {lab_pin.sym} 1220 230 0 0 {name=l64 lab=outn}
C {lab_pin.sym} 1220 290 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 1180 260 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 1220 260 0 0 {name=l67 lab=vss}
C {sym/pfet.sym} 1400 260 0 0 {name=N16 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1420 290 0 0 {name=l68 lab=outp}
C {lab_pin.sym} 1420 230 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 1420 260 0 0 {name=l71 lab=vdd}
C {sym/pfet.sym} 0 520 0 0 {name=N17 model=pmos_rvt nfin=4}
C {lab_pin.sym} 20 550 0 0 {name=l72 lab=outn}
C {lab_pin.sym} 20 490 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 20 520 0 0 {name=l75 lab=vdd}
C {sym/pfet.sym} 200 520 0 0 {name=N18 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 550 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 220 490 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 180 520 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 220 520 0 0 {name=l79 lab=vdd}
T {precharge all four nodes to clear the last decision} 140 570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 520 0 0 {name=N19 model=pmos_rvt nfin=2}
C {lab_pin.sym} 420 550 0 0 {name=l80 lab=outn}
C {lab_pin.sym} 420 490 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 420 520 0 0 {name=l83 lab=vdd}
C {sym/pfet.sym} 600 520 0 0 {name=N20 model=pmos_rvt nfin=2}
C {lab_pin.sym} 620 550 0 0 {name=l84 lab=dp}
C {lab_pin.sym} 620 490 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 580 520 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 620 520 0 0 {name=l87 lab=vdd}
C {sym/pfet.sym} 800 520 0 0 {name=N21 model=pmos_rvt nfin=2}
C {lab_pin.sym} 820 550 0 0 {name=l88 lab=dn}
C {lab_pin.sym} 820 490 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 780 520 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 820 520 0 0 {name=l91 lab=vdd}
C {sym/nfet.sym} 1000 520 0 0 {name=N22 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1020 490 0 0 {name=l92 lab=setp}
C {lab_pin.sym} 1020 550 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 1020 520 0 0 {name=l95 lab=vss}
T {both inverters sit low after precharge, so the latch state never loads outp and outn unequally} 940 570 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 520 0 0 {name=N23 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1220 550 0 0 {name=l96 lab=setp}
C {lab_pin.sym} 1220 490 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 520 0 0 {name=l98 lab=outp}
C {lab_pin.sym} 1220 520 0 0 {name=l99 lab=vdd}
C {sym/nfet.sym} 1400 520 0 0 {name=N24 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1420 490 0 0 {name=l100 lab=resetp}
C {lab_pin.sym} 1420 550 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1380 520 0 0 {name=l102 lab=outn}
C {lab_pin.sym} 1420 520 0 0 {name=l103 lab=vss}
C {sym/pfet.sym} 0 780 0 0 {name=N25 model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 810 0 0 {name=l104 lab=resetp}
C {lab_pin.sym} 20 750 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 20 780 0 0 {name=l107 lab=vdd}
C {sym/nfet.sym} 200 780 0 0 {name=N26 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 750 0 0 {name=l108 lab=q}
C {lab_pin.sym} 220 810 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 180 780 0 0 {name=l110 lab=resetp}
C {lab_pin.sym} 220 780 0 0 {name=l111 lab=vss}
T {NOR latch holds the decision through precharge} 140 830 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 780 0 0 {name=N27 model=nmos_rvt nfin=2}
C {lab_pin.sym} 420 750 0 0 {name=l112 lab=q}
C {lab_pin.sym} 420 810 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 380 780 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 420 780 0 0 {name=l115 lab=vss}
C {sym/pfet.sym} 600 780 0 0 {name=N28 model=pmos_rvt nfin=4}
C {lab_pin.sym} 620 810 0 0 {name=l116 lab=sp1}
C {lab_pin.sym} 620 750 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l118 lab=resetp}
C {lab_pin.sym} 620 780 0 0 {name=l119 lab=vdd}
C {sym/pfet.sym} 800 780 0 0 {name=N29 model=pmos_rvt nfin=4}
C {lab_pin.sym} 820 810 0 0 {name=l120 lab=q}
C {lab_pin.sym} 820 750 0 0 {name=l121 lab=sp1}
C {lab_pin.sym} 780 780 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 820 780 0 0 {name=l123 lab=vdd}
C {sym/nfet.sym} 1000 780 0 0 {name=N30 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1020 750 0 0 {name=l124 lab=qb}
C {lab_pin.sym} 1020 810 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l126 lab=setp}
C {lab_pin.sym} 1020 780 0 0 {name=l127 lab=vss}
C {sym/nfet.sym} 1200 780 0 0 {name=N31 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1220 750 0 0 {name=l128 lab=qb}
C {lab_pin.sym} 1220 810 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1180 780 0 0 {name=l130 lab=q}
C {lab_pin.sym} 1220 780 0 0 {name=l131 lab=vss}
C {sym/pfet.sym} 1400 780 0 0 {name=N32 model=pmos_rvt nfin=4}
C {lab_pin.sym} 1420 810 0 0 {name=l132 lab=sp2}
C {lab_pin.sym} 1420 750 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1380 780 0 0 {name=l134 lab=setp}
C {lab_pin.sym} 1420 780 0 0 {name=l135 lab=vdd}
C {sym/pfet.sym} 0 1040 0 0 {name=N33 model=pmos_rvt nfin=4}
C {lab_pin.sym} 20 1070 0 0 {name=l136 lab=qb}
C {lab_pin.sym} 20 1010 0 0 {name=l137 lab=sp2}
C {lab_pin.sym} -20 1040 0 0 {name=l138 lab=q}
C {lab_pin.sym} 20 1040 0 0 {name=l139 lab=vdd}
C {sym/nfet.sym} 200 1040 0 0 {name=N34 model=nmos_rvt nfin=2}
C {lab_pin.sym} 220 1010 0 0 {name=l140 lab=out}
C {lab_pin.sym} 220 1070 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 180 1040 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 220 1040 0 0 {name=l143 lab=vss}
T {output buffer} 140 1090 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 1040 0 0 {name=N35 model=pmos_rvt nfin=2}
C {lab_pin.sym} 420 1070 0 0 {name=l144 lab=out}
C {lab_pin.sym} 420 1010 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 380 1040 0 0 {name=l146 lab=qb}
C {lab_pin.sym} 420 1040 0 0 {name=l147 lab=vdd}
C {sym/cap.sym} 600 1040 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 600 1010 0 0 {name=l148 lab=swapb}
C {lab_pin.sym} 600 1070 0 0 {name=l149 lab=vss}
C {sym/cap.sym} 800 1040 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 800 1010 0 0 {name=l150 lab=gp}
C {lab_pin.sym} 800 1070 0 0 {name=l151 lab=vss}
C {sym/cap.sym} 1000 1040 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 1000 1010 0 0 {name=l152 lab=gn}
C {lab_pin.sym} 1000 1070 0 0 {name=l153 lab=vss}
C {sym/cap.sym} 1200 1040 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 1200 1010 0 0 {name=l154 lab=tail}
C {lab_pin.sym} 1200 1070 0 0 {name=l155 lab=vss}
C {sym/cap.sym} 1400 1040 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 1400 1010 0 0 {name=l156 lab=dp}
C {lab_pin.sym} 1400 1070 0 0 {name=l157 lab=vss}
C {sym/cap.sym} 0 1300 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 0 1270 0 0 {name=l158 lab=dn}
C {lab_pin.sym} 0 1330 0 0 {name=l159 lab=vss}
C {sym/cap.sym} 200 1300 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 200 1270 0 0 {name=l160 lab=outp}
C {lab_pin.sym} 200 1330 0 0 {name=l161 lab=vss}
C {sym/cap.sym} 400 1300 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 400 1270 0 0 {name=l162 lab=outn}
C {lab_pin.sym} 400 1330 0 0 {name=l163 lab=vss}
C {sym/cap.sym} 600 1300 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 600 1270 0 0 {name=l164 lab=setp}
C {lab_pin.sym} 600 1330 0 0 {name=l165 lab=vss}
C {sym/cap.sym} 800 1300 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 800 1270 0 0 {name=l166 lab=resetp}
C {lab_pin.sym} 800 1330 0 0 {name=l167 lab=vss}
C {sym/cap.sym} 1000 1300 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 1000 1270 0 0 {name=l168 lab=sp1}
C {lab_pin.sym} 1000 1330 0 0 {name=l169 lab=vss}
C {sym/cap.sym} 1200 1300 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 1200 1270 0 0 {name=l170 lab=sp2}
C {lab_pin.sym} 1200 1330 0 0 {name=l171 lab=vss}
C {sym/cap.sym} 1400 1300 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 1400 1270 0 0 {name=l172 lab=q}
C {lab_pin.sym} 1400 1330 0 0 {name=l173 lab=vss}
C {sym/cap.sym} 0 1560 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 0 1530 0 0 {name=l174 lab=qb}
C {lab_pin.sym} 0 1590 0 0 {name=l175 lab=vss}
