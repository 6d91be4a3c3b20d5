v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=sel}
C {opin.sym} -200 80 0 0 {name=p3 lab=fb}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sym/pfet.sym} 100 0 0 0 {name=N01 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 30 0 0 {name=l1 lab=stack0a}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=count2}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
T {NAND in the input stage} 160 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 360 0 0 0 {name=N0A model=pmos_rvt nfin=2}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=stack0a}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=keep}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {NAND in the input stage} 420 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 0 0 0 {name=N02 model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 30 0 0 {name=l9 lab=sample0}
C {lab_pin.sym} 600 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 640 -30 0 0 {name=l11 lab=stack0a}
C {lab_pin.sym} 640 0 0 0 {name=l12 lab=vdd}
T {clocked pull-up} 680 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 880 0 0 0 {name=N03 model=nmos_rvt nfin=2}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=sample0}
C {lab_pin.sym} 860 0 0 0 {name=l14 lab=count2}
C {lab_pin.sym} 900 30 0 0 {name=l15 lab=stack0d}
C {lab_pin.sym} 900 0 0 0 {name=l16 lab=vss}
T {NAND in the input stage} 940 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1140 0 0 0 {name=N0B model=nmos_rvt nfin=2}
C {lab_pin.sym} 1160 -30 0 0 {name=l17 lab=stack0d}
C {lab_pin.sym} 1120 0 0 0 {name=l18 lab=keep}
C {lab_pin.sym} 1160 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l20 lab=vss}
T {NAND in the input stage} 1200 -60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 0 0 0 {name=N04 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 30 0 0 {name=l21 lab=precharge0}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1420 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=vdd}
T {precharge, minimum} 1460 -60 0 0 0.2 0.2 {}
C {sym/nfet.sym} 100 200 0 0 {name=N05 model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 170 0 0 {name=l25 lab=precharge0}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=sample0}
C {lab_pin.sym} 120 230 0 0 {name=l27 lab=stack0b}
C {lab_pin.sym} 120 200 0 0 {name=l28 lab=vss}
T {evaluate, minimum} 160 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 360 200 0 0 {name=N06 model=nmos_rvt nfin=2}
C {lab_pin.sym} 380 170 0 0 {name=l29 lab=stack0b}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 380 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l32 lab=vss}
T {evaluate, minimum} 420 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 200 0 0 {name=N07 model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 230 0 0 {name=l33 lab=count0}
C {lab_pin.sym} 600 200 0 0 {name=l34 lab=precharge0}
C {lab_pin.sym} 640 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 640 200 0 0 {name=l36 lab=vdd}
T {output stage, minimum} 680 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 880 200 0 0 {name=N08 model=nmos_rvt nfin=2}
C {lab_pin.sym} 900 170 0 0 {name=l37 lab=count0}
C {lab_pin.sym} 860 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 900 230 0 0 {name=l39 lab=stack0c}
C {lab_pin.sym} 900 200 0 0 {name=l40 lab=vss}
T {output stage, minimum} 940 140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1140 200 0 0 {name=N09 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1160 170 0 0 {name=l41 lab=stack0c}
C {lab_pin.sym} 1120 200 0 0 {name=l42 lab=precharge0}
C {lab_pin.sym} 1160 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1160 200 0 0 {name=l44 lab=vss}
T {output stage, minimum} 1200 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 200 0 0 {name=N11 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 230 0 0 {name=l45 lab=stack1a}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=count0}
C {lab_pin.sym} 1420 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=vdd}
T {input stage, minimum} 1460 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 400 0 0 {name=N12 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 430 0 0 {name=l49 lab=sample1}
C {lab_pin.sym} 80 400 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 120 370 0 0 {name=l51 lab=stack1a}
C {lab_pin.sym} 120 400 0 0 {name=l52 lab=vdd}
T {clocked pull-up} 160 340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 360 400 0 0 {name=N13 model=nmos_rvt nfin=2}
C {lab_pin.sym} 380 370 0 0 {name=l53 lab=sample1}
C {lab_pin.sym} 340 400 0 0 {name=l54 lab=count0}
C {lab_pin.sym} 380 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l56 lab=vss}
T {input stage, minimum} 420 340 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 400 0 0 {name=N14 model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 430 0 0 {name=l57 lab=precharge1}
C {lab_pin.sym} 600 400 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 640 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 640 400 0 0 {name=l60 lab=vdd}
T {precharge, minimum} 680 340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 880 400 0 0 {name=N15 model=nmos_rvt nfin=2}
C {lab_pin.sym} 900 370 0 0 {name=l61 lab=precharge1}
C {lab_pin.sym} 860 400 0 0 {name=l62 lab=sample1}
C {lab_pin.sym} 900 430 0 0 {name=l63 lab=stack1b}
C {lab_pin.sym} 900 400 0 0 {name=l64 lab=vss}
T {evaluate, minimum} 940 340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1140 400 0 0 {name=N16 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1160 370 0 0 {name=l65 lab=stack1b}
C {lab_pin.sym} 1120 400 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1160 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1160 400 0 0 {name=l68 lab=vss}
T {evaluate, minimum} 1200 340 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 400 0 0 {name=N17 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 430 0 0 {name=l69 lab=count1}
C {lab_pin.sym} 1380 400 0 0 {name=l70 lab=precharge1}
C {lab_pin.sym} 1420 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l72 lab=vdd}
T {output stage, minimum} 1460 340 0 0 0.2 0.2 {}
C {sym/nfet.sym} 100 600 0 0 {name=N18 model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 570 0 0 {name=l73 lab=count1}
C {lab_pin.sym} 80 600 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 120 630 0 0 {name=l75 lab=stack1c}
C {lab_pin.sym} 120 600 0 0 {name=l76 lab=vss}
T {output stage, minimum} 160 540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 360 600 0 0 {name=N19 model=nmos_rvt nfin=2}
C {lab_pin.sym} 380 570 0 0 {name=l77 lab=stack1c}
C {lab_pin.sym} 340 600 0 0 {name=l78 lab=precharge1}
C {lab_pin.sym} 380 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l80 lab=vss}
T {output stage, minimum} 420 540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 600 0 0 {name=N21 model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 630 0 0 {name=l81 lab=stack2a}
C {lab_pin.sym} 600 600 0 0 {name=l82 lab=count1}
C {lab_pin.sym} 640 570 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 640 600 0 0 {name=l84 lab=vdd}
T {input stage, minimum} 680 540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 880 600 0 0 {name=N22 model=pmos_rvt nfin=2}
C {lab_pin.sym} 900 630 0 0 {name=l85 lab=sample2}
C {lab_pin.sym} 860 600 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 900 570 0 0 {name=l87 lab=stack2a}
C {lab_pin.sym} 900 600 0 0 {name=l88 lab=vdd}
T {clocked pull-up} 940 540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1140 600 0 0 {name=N23 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1160 570 0 0 {name=l89 lab=sample2}
C {lab_pin.sym} 1120 600 0 0 {name=l90 lab=count1}
C {lab_pin.sym} 1160 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1160 600 0 0 {name=l92 lab=vss}
T {input stage, minimum} 1200 540 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 600 0 0 {name=N24 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 630 0 0 {name=l93 lab=precharge2}
C {lab_pin.sym} 1380 600 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 1420 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l96 lab=vdd}
T {precharge, minimum} 1460 540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 100 800 0 0 {name=N25 model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 770 0 0 {name=l97 lab=precharge2}
C {lab_pin.sym} 80 800 0 0 {name=l98 lab=sample2}
C {lab_pin.sym} 120 830 0 0 {name=l99 lab=stack2b}
C {lab_pin.sym} 120 800 0 0 {name=l100 lab=vss}
T {evaluate, minimum} 160 740 0 0 0.2 0.2 {}
C {sym/nfet.sym} 360 800 0 0 {name=N26 model=nmos_rvt nfin=2}
C {lab_pin.sym} 380 770 0 0 {name=l101 lab=stack2b}
C {lab_pin.sym} 340 800 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 380 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l104 lab=vss}
T {evaluate, minimum} 420 740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 620 800 0 0 {name=N27 model=pmos_rvt nfin=2}
C {lab_pin.sym} 640 830 0 0 {name=l105 lab=count2}
C {lab_pin.sym} 600 800 0 0 {name=l106 lab=precharge2}
C {lab_pin.sym} 640 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 640 800 0 0 {name=l108 lab=vdd}
T {output stage, minimum} 680 740 0 0 0.2 0.2 {}
C {sym/nfet.sym} 880 800 0 0 {name=N28 model=nmos_rvt nfin=2}
C {lab_pin.sym} 900 770 0 0 {name=l109 lab=count2}
C {lab_pin.sym} 860 800 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 900 830 0 0 {name=l111 lab=stack2c}
C {lab_pin.sym} 900 800 0 0 {name=l112 lab=vss}
T {output stage, minimum} 940 740 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1140 800 0 0 {name=N29 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1160 770 0 0 {name=l113 lab=stack2c}
C {lab_pin.sym} 1120 800 0 0 {name=l114 lab=precharge2}
C {lab_pin.sym} 1160 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1160 800 0 0 {name=l116 lab=vss}
T {output stage, minimum} 1200 740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 800 0 0 {name=N41 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 830 0 0 {name=l117 lab=keep}
C {lab_pin.sym} 1380 800 0 0 {name=l118 lab=count1}
C {lab_pin.sym} 1420 770 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l120 lab=vdd}
T {ratio gate, off the fb path} 1460 740 0 0 0.2 0.2 {}
C {sym/pfet.sym} 100 1000 0 0 {name=N42 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 1030 0 0 {name=l121 lab=stack4a}
C {lab_pin.sym} 80 1000 0 0 {name=l122 lab=selb}
C {lab_pin.sym} 120 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 120 1000 0 0 {name=l124 lab=vdd}
T {ratio gate} 160 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 360 1000 0 0 {name=N43 model=pmos_rvt nfin=2}
C {lab_pin.sym} 380 1030 0 0 {name=l125 lab=keep}
C {lab_pin.sym} 340 1000 0 0 {name=l126 lab=count0}
C {lab_pin.sym} 380 970 0 0 {name=l127 lab=stack4a}
C {lab_pin.sym} 380 1000 0 0 {name=l128 lab=vdd}
T {ratio gate} 420 940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 1000 0 0 {name=N44 model=nmos_rvt nfin=2}
C {lab_pin.sym} 640 970 0 0 {name=l129 lab=keep}
C {lab_pin.sym} 600 1000 0 0 {name=l130 lab=count1}
C {lab_pin.sym} 640 1030 0 0 {name=l131 lab=stack4b}
C {lab_pin.sym} 640 1000 0 0 {name=l132 lab=vss}
T {ratio gate} 680 940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 880 1000 0 0 {name=N45 model=nmos_rvt nfin=2}
C {lab_pin.sym} 900 970 0 0 {name=l133 lab=stack4b}
C {lab_pin.sym} 860 1000 0 0 {name=l134 lab=selb}
C {lab_pin.sym} 900 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 900 1000 0 0 {name=l136 lab=vss}
T {ratio gate} 940 940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1140 1000 0 0 {name=N46 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1160 970 0 0 {name=l137 lab=stack4b}
C {lab_pin.sym} 1120 1000 0 0 {name=l138 lab=count0}
C {lab_pin.sym} 1160 1030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1160 1000 0 0 {name=l140 lab=vss}
T {ratio gate} 1200 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1400 1000 0 0 {name=N51P model=pmos_rvt nfin=2}
C {lab_pin.sym} 1420 1030 0 0 {name=l141 lab=selb}
C {lab_pin.sym} 1380 1000 0 0 {name=l142 lab=sel}
C {lab_pin.sym} 1420 970 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l144 lab=vdd}
T {static control, minimum} 1460 940 0 0 0.2 0.2 {}
C {sym/nfet.sym} 100 1200 0 0 {name=N51N model=nmos_rvt nfin=2}
C {lab_pin.sym} 120 1170 0 0 {name=l145 lab=selb}
C {lab_pin.sym} 80 1200 0 0 {name=l146 lab=sel}
C {lab_pin.sym} 120 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 120 1200 0 0 {name=l148 lab=vss}
T {static control, minimum} 160 1140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 360 1200 0 0 {name=N61P model=pmos_rvt nfin=4}
C {lab_pin.sym} 380 1230 0 0 {name=l149 lab=fb}
C {lab_pin.sym} 340 1200 0 0 {name=l150 lab=count2}
C {lab_pin.sym} 380 1170 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l152 lab=vdd}
T {drives the PFD input} 420 1140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 620 1200 0 0 {name=N61N model=nmos_rvt nfin=3}
C {lab_pin.sym} 640 1170 0 0 {name=l153 lab=fb}
C {lab_pin.sym} 600 1200 0 0 {name=l154 lab=count2}
C {lab_pin.sym} 640 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 640 1200 0 0 {name=l156 lab=vss}
T {drives the PFD input} 680 1140 0 0 0.2 0.2 {}
C {sym/cap.sym} 100 1500 0 0 {name=C1 value=\{cwire\}}
C {lab_pin.sym} 100 1470 0 0 {name=l157 lab=count0}
C {lab_pin.sym} 100 1530 0 0 {name=l158 lab=vss}
C {sym/cap.sym} 220 1500 0 0 {name=C2 value=\{cwire\}}
C {lab_pin.sym} 220 1470 0 0 {name=l159 lab=count1}
C {lab_pin.sym} 220 1530 0 0 {name=l160 lab=vss}
C {sym/cap.sym} 340 1500 0 0 {name=C3 value=\{cwire\}}
C {lab_pin.sym} 340 1470 0 0 {name=l161 lab=count2}
C {lab_pin.sym} 340 1530 0 0 {name=l162 lab=vss}
C {sym/cap.sym} 460 1500 0 0 {name=C4 value=\{cwire\}}
C {lab_pin.sym} 460 1470 0 0 {name=l163 lab=keep}
C {lab_pin.sym} 460 1530 0 0 {name=l164 lab=vss}
C {sym/cap.sym} 580 1500 0 0 {name=C5 value=\{cwire\}}
C {lab_pin.sym} 580 1470 0 0 {name=l165 lab=precharge0}
C {lab_pin.sym} 580 1530 0 0 {name=l166 lab=vss}
C {sym/cap.sym} 700 1500 0 0 {name=C6 value=\{cwire\}}
C {lab_pin.sym} 700 1470 0 0 {name=l167 lab=precharge1}
C {lab_pin.sym} 700 1530 0 0 {name=l168 lab=vss}
C {sym/cap.sym} 820 1500 0 0 {name=C7 value=\{cwire\}}
C {lab_pin.sym} 820 1470 0 0 {name=l169 lab=precharge2}
C {lab_pin.sym} 820 1530 0 0 {name=l170 lab=vss}
C {sym/cap.sym} 940 1500 0 0 {name=C8 value=\{cwire\}}
C {lab_pin.sym} 940 1470 0 0 {name=l171 lab=sample0}
C {lab_pin.sym} 940 1530 0 0 {name=l172 lab=vss}
C {sym/cap.sym} 1060 1500 0 0 {name=C9 value=\{cwire\}}
C {lab_pin.sym} 1060 1470 0 0 {name=l173 lab=sample1}
C {lab_pin.sym} 1060 1530 0 0 {name=l174 lab=vss}
C {sym/cap.sym} 1180 1500 0 0 {name=C10 value=\{cwire\}}
C {lab_pin.sym} 1180 1470 0 0 {name=l175 lab=sample2}
C {lab_pin.sym} 1180 1530 0 0 {name=l176 lab=vss}
C {sym/cap.sym} 1300 1500 0 0 {name=C11 value=\{cwire\}}
C {lab_pin.sym} 1300 1470 0 0 {name=l177 lab=selb}
C {lab_pin.sym} 1300 1530 0 0 {name=l178 lab=vss}
C {sym/cap.sym} 1420 1500 0 0 {name=C12 value=\{cwire\}}
C {lab_pin.sym} 1420 1470 0 0 {name=l179 lab=stack0a}
C {lab_pin.sym} 1420 1530 0 0 {name=l180 lab=vss}
C {sym/cap.sym} 1540 1500 0 0 {name=C13 value=\{cwire\}}
C {lab_pin.sym} 1540 1470 0 0 {name=l181 lab=stack0b}
C {lab_pin.sym} 1540 1530 0 0 {name=l182 lab=vss}
C {sym/cap.sym} 1660 1500 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} 1660 1470 0 0 {name=l183 lab=stack0c}
C {lab_pin.sym} 1660 1530 0 0 {name=l184 lab=vss}
C {sym/cap.sym} 1780 1500 0 0 {name=C15 value=\{cwire\}}
C {lab_pin.sym} 1780 1470 0 0 {name=l185 lab=stack0d}
C {lab_pin.sym} 1780 1530 0 0 {name=l186 lab=vss}
C {sym/cap.sym} 1900 1500 0 0 {name=C16 value=\{cwire\}}
C {lab_pin.sym} 1900 1470 0 0 {name=l187 lab=stack1a}
C {lab_pin.sym} 1900 1530 0 0 {name=l188 lab=vss}
C {sym/cap.sym} 2020 1500 0 0 {name=C17 value=\{cwire\}}
C {lab_pin.sym} 2020 1470 0 0 {name=l189 lab=stack1b}
C {lab_pin.sym} 2020 1530 0 0 {name=l190 lab=vss}
C {sym/cap.sym} 2140 1500 0 0 {name=C18 value=\{cwire\}}
C {lab_pin.sym} 2140 1470 0 0 {name=l191 lab=stack1c}
C {lab_pin.sym} 2140 1530 0 0 {name=l192 lab=vss}
C {sym/cap.sym} 2260 1500 0 0 {name=C19 value=\{cwire\}}
C {lab_pin.sym} 2260 1470 0 0 {name=l193 lab=stack2a}
C {lab_pin.sym} 2260 1530 0 0 {name=l194 lab=vss}
C {sym/cap.sym} 2380 1500 0 0 {name=C20 value=\{cwire\}}
C {lab_pin.sym} 2380 1470 0 0 {name=l195 lab=stack2b}
C {lab_pin.sym} 2380 1530 0 0 {name=l196 lab=vss}
C {sym/cap.sym} 2500 1500 0 0 {name=C21 value=\{cwire\}}
C {lab_pin.sym} 2500 1470 0 0 {name=l197 lab=stack2c}
C {lab_pin.sym} 2500 1530 0 0 {name=l198 lab=vss}
C {sym/cap.sym} 2620 1500 0 0 {name=C22 value=\{cwire\}}
C {lab_pin.sym} 2620 1470 0 0 {name=l199 lab=stack4a}
C {lab_pin.sym} 2620 1530 0 0 {name=l200 lab=vss}
C {sym/cap.sym} 2740 1500 0 0 {name=C23 value=\{cwire\}}
C {lab_pin.sym} 2740 1470 0 0 {name=l201 lab=stack4b}
C {lab_pin.sym} 2740 1530 0 0 {name=l202 lab=vss}
C {sym/cap.sym} 2860 1500 0 0 {name=C24 value=\{cwire\}}
C {lab_pin.sym} 2860 1470 0 0 {name=l203 lab=fb}
C {lab_pin.sym} 2860 1530 0 0 {name=l204 lab=vss}
