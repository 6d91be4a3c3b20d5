v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 0 0 0 {name=p2 lab=sel}
C {opin.sym} 4640 0 0 0 {name=p3 lab=fb}
C {iopin.sym} -200 -260 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 260 0 1 {name=p5 lab=vss}
N -200 -60 -140 -60 {lab=clk}
C {lab_pin.sym} -140 -60 0 1 {name=l1 lab=clk}
N -200 0 -20 0 {lab=sel}
C {sym/pfet.sym} 0 -90 0 0 {name=N51P model=pmos_rvt nfin=2}
C {sym/nfet.sym} 0 90 0 0 {name=N51N model=nmos_rvt nfin=2}
N -20 -90 -20 0 {lab=sel}
N -20 0 -20 90 {lab=sel}
N 20 -60 20 0 {lab=selb}
N 20 0 20 60 {lab=selb}
N 20 -90 20 -120 {lab=vdd}
N 20 -120 20 -260 {lab=vdd}
N 20 90 20 120 {lab=vss}
N 20 120 20 260 {lab=vss}
T {N51P, N51N:
static control, minimum} -40 280 0 0 0.2 0.2 {}
N 20 0 200 0 {lab=selb}
N 200 0 280 0 {lab=selb}
C {sym/cap.sym} 200 30 0 0 {name=C11 value=\{cwire\}}
N 200 60 200 260 {lab=vss}
C {sym/pfet.sym} 400 -180 0 0 {name=N42 model=pmos_rvt nfin=2}
C {sym/pfet.sym} 400 -90 0 0 {name=N43 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 400 90 0 0 {name=N44 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 400 180 0 0 {name=N45 model=nmos_rvt nfin=2}
C {sym/pfet.sym} 680 -90 0 0 {name=N41 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 680 180 0 0 {name=N46 model=nmos_rvt nfin=2}
N 280 0 280 -180 {lab=selb}
N 280 -180 380 -180 {lab=selb}
N 280 0 280 180 {lab=selb}
N 280 180 380 180 {lab=selb}
C {lab_pin.sym} 380 -90 0 0 {name=l2 lab=count0}
C {lab_pin.sym} 380 90 0 0 {name=l3 lab=count1}
C {lab_pin.sym} 660 -90 0 0 {name=l4 lab=count1}
C {lab_pin.sym} 660 180 0 0 {name=l5 lab=count0}
N 420 -150 420 -135 {lab=stack4a}
N 420 -135 420 -120 {lab=stack4a}
N 420 -60 420 0 {lab=keep}
N 420 0 420 60 {lab=keep}
N 420 120 420 135 {lab=stack4b}
N 420 135 420 150 {lab=stack4b}
N 700 -60 700 0 {lab=keep}
N 420 0 700 0 {lab=keep}
N 520 135 700 135 {lab=stack4b}
N 700 135 700 150 {lab=stack4b}
N 420 -180 420 -210 {lab=vdd}
N 420 -210 420 -260 {lab=vdd}
N 420 -90 450 -90 {lab=vdd}
C {lab_pin.sym} 450 -90 0 1 {name=l6 lab=vdd}
N 420 90 450 90 {lab=vss}
C {lab_pin.sym} 450 90 0 1 {name=l7 lab=vss}
N 420 180 420 210 {lab=vss}
N 420 210 420 260 {lab=vss}
N 700 -90 700 -120 {lab=vdd}
N 700 -120 700 -260 {lab=vdd}
N 700 180 700 210 {lab=vss}
N 700 210 700 260 {lab=vss}
N 420 -135 520 -135 {lab=stack4a}
C {sym/cap.sym} 520 -105 0 0 {name=C22 value=\{cwire\}}
N 520 -75 520 -60 {lab=vss}
C {lab_pin.sym} 520 -60 0 1 {name=l8 lab=vss}
N 420 135 520 135 {lab=stack4b}
C {sym/cap.sym} 520 165 0 0 {name=C23 value=\{cwire\}}
N 520 195 520 260 {lab=vss}
N 700 0 780 0 {lab=keep}
N 780 0 880 0 {lab=keep}
C {sym/cap.sym} 780 30 0 0 {name=C4 value=\{cwire\}}
N 780 60 780 260 {lab=vss}
T {N41: ratio gate, off the fb path
N42, N43, N44, N45, N46: ratio gate} 340 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 940 -180 0 0 {name=N0A model=pmos_rvt nfin=2}
C {sym/pfet.sym} 1080 -180 0 0 {name=N01 model=pmos_rvt nfin=2}
C {sym/pfet.sym} 1080 -90 0 0 {name=N02 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 1080 90 0 0 {name=N03 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 1080 180 0 0 {name=N0B model=nmos_rvt nfin=2}
N 880 0 880 -180 {lab=keep}
N 880 -180 920 -180 {lab=keep}
N 880 0 880 180 {lab=keep}
N 880 180 1060 180 {lab=keep}
C {lab_pin.sym} 1060 -180 0 0 {name=l9 lab=count2}
C {lab_pin.sym} 1060 90 0 0 {name=l10 lab=count2}
C {lab_pin.sym} 1060 -90 0 0 {name=l11 lab=clk}
N 960 -150 960 -135 {lab=stack0a}
N 960 -135 1100 -135 {lab=stack0a}
N 1100 -150 1100 -135 {lab=stack0a}
N 1100 -135 1100 -120 {lab=stack0a}
N 1100 -60 1100 0 {lab=sample0}
N 1100 0 1100 60 {lab=sample0}
N 1100 120 1100 135 {lab=stack0d}
N 1100 135 1100 150 {lab=stack0d}
N 960 -180 960 -210 {lab=vdd}
N 960 -210 960 -260 {lab=vdd}
N 1100 -180 1100 -210 {lab=vdd}
N 1100 -210 1100 -260 {lab=vdd}
N 1100 -90 1130 -90 {lab=vdd}
C {lab_pin.sym} 1130 -90 0 1 {name=l12 lab=vdd}
N 1100 90 1130 90 {lab=vss}
C {lab_pin.sym} 1130 90 0 1 {name=l13 lab=vss}
N 1100 180 1100 210 {lab=vss}
N 1100 210 1100 260 {lab=vss}
N 1100 -135 1200 -135 {lab=stack0a}
C {sym/cap.sym} 1200 -105 0 0 {name=C12 value=\{cwire\}}
N 1200 -75 1200 -60 {lab=vss}
C {lab_pin.sym} 1200 -60 0 1 {name=l14 lab=vss}
N 1100 135 1200 135 {lab=stack0d}
C {sym/cap.sym} 1200 165 0 0 {name=C15 value=\{cwire\}}
N 1200 195 1200 260 {lab=vss}
N 1100 0 1280 0 {lab=sample0}
N 1280 0 1360 0 {lab=sample0}
C {sym/cap.sym} 1280 30 0 0 {name=C8 value=\{cwire\}}
N 1280 60 1280 260 {lab=vss}
T {N01, N0A, N03, N0B: NAND in the input stage
N02: clocked pull-up} 880 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1440 -180 0 0 {name=N04 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 1440 90 0 0 {name=N05 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 1440 180 0 0 {name=N06 model=nmos_rvt nfin=2}
N 1360 0 1360 90 {lab=sample0}
N 1360 90 1420 90 {lab=sample0}
C {lab_pin.sym} 1420 -180 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 1420 180 0 0 {name=l16 lab=clk}
N 1460 -150 1460 0 {lab=precharge0}
N 1460 0 1460 60 {lab=precharge0}
N 1460 120 1460 135 {lab=stack0b}
N 1460 135 1460 150 {lab=stack0b}
N 1460 -180 1460 -210 {lab=vdd}
N 1460 -210 1460 -260 {lab=vdd}
N 1460 90 1490 90 {lab=vss}
C {lab_pin.sym} 1490 90 0 1 {name=l17 lab=vss}
N 1460 180 1460 210 {lab=vss}
N 1460 210 1460 260 {lab=vss}
N 1460 135 1560 135 {lab=stack0b}
C {sym/cap.sym} 1560 165 0 0 {name=C13 value=\{cwire\}}
N 1560 195 1560 260 {lab=vss}
N 1460 0 1640 0 {lab=precharge0}
N 1640 0 1720 0 {lab=precharge0}
C {sym/cap.sym} 1640 30 0 0 {name=C5 value=\{cwire\}}
N 1640 60 1640 260 {lab=vss}
T {N04: precharge, minimum
N05, N06: evaluate, minimum} 1380 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1800 -180 0 0 {name=N07 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 1800 90 0 0 {name=N08 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 1800 180 0 0 {name=N09 model=nmos_rvt nfin=2}
N 1720 0 1720 -180 {lab=precharge0}
N 1720 -180 1780 -180 {lab=precharge0}
N 1720 0 1720 180 {lab=precharge0}
N 1720 180 1780 180 {lab=precharge0}
C {lab_pin.sym} 1780 90 0 0 {name=l18 lab=clk}
N 1820 -150 1820 0 {lab=count0}
N 1820 0 1820 60 {lab=count0}
N 1820 120 1820 135 {lab=stack0c}
N 1820 135 1820 150 {lab=stack0c}
N 1820 -180 1820 -210 {lab=vdd}
N 1820 -210 1820 -260 {lab=vdd}
N 1820 90 1850 90 {lab=vss}
C {lab_pin.sym} 1850 90 0 1 {name=l19 lab=vss}
N 1820 180 1820 210 {lab=vss}
N 1820 210 1820 260 {lab=vss}
N 1820 135 1920 135 {lab=stack0c}
C {sym/cap.sym} 1920 165 0 0 {name=C14 value=\{cwire\}}
N 1920 195 1920 260 {lab=vss}
N 1820 0 2000 0 {lab=count0}
N 2000 0 2080 0 {lab=count0}
C {sym/cap.sym} 2000 30 0 0 {name=C1 value=\{cwire\}}
N 2000 60 2000 260 {lab=vss}
C {lab_wire.sym} 2080 0 0 0 {name=l20 lab=count0}
T {N07, N08, N09:
output stage, minimum} 1740 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2160 -180 0 0 {name=N11 model=pmos_rvt nfin=2}
C {sym/pfet.sym} 2160 -90 0 0 {name=N12 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 2160 90 0 0 {name=N13 model=nmos_rvt nfin=2}
N 2080 0 2080 -180 {lab=count0}
N 2080 -180 2140 -180 {lab=count0}
N 2080 0 2080 90 {lab=count0}
N 2080 90 2140 90 {lab=count0}
C {lab_pin.sym} 2140 -90 0 0 {name=l21 lab=clk}
N 2180 -150 2180 -135 {lab=stack1a}
N 2180 -135 2180 -120 {lab=stack1a}
N 2180 -60 2180 0 {lab=sample1}
N 2180 0 2180 60 {lab=sample1}
N 2180 -180 2180 -210 {lab=vdd}
N 2180 -210 2180 -260 {lab=vdd}
N 2180 -90 2210 -90 {lab=vdd}
C {lab_pin.sym} 2210 -90 0 1 {name=l22 lab=vdd}
N 2180 90 2180 120 {lab=vss}
N 2180 120 2180 260 {lab=vss}
N 2180 -135 2280 -135 {lab=stack1a}
C {sym/cap.sym} 2280 -105 0 0 {name=C16 value=\{cwire\}}
N 2280 -75 2280 -60 {lab=vss}
C {lab_pin.sym} 2280 -60 0 1 {name=l23 lab=vss}
N 2180 0 2360 0 {lab=sample1}
N 2360 0 2440 0 {lab=sample1}
C {sym/cap.sym} 2360 30 0 0 {name=C9 value=\{cwire\}}
N 2360 60 2360 260 {lab=vss}
T {N11, N13: input stage, minimum
N12: clocked pull-up} 2100 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2520 -180 0 0 {name=N14 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 2520 90 0 0 {name=N15 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 2520 180 0 0 {name=N16 model=nmos_rvt nfin=2}
N 2440 0 2440 90 {lab=sample1}
N 2440 90 2500 90 {lab=sample1}
C {lab_pin.sym} 2500 -180 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 2500 180 0 0 {name=l25 lab=clk}
N 2540 -150 2540 0 {lab=precharge1}
N 2540 0 2540 60 {lab=precharge1}
N 2540 120 2540 135 {lab=stack1b}
N 2540 135 2540 150 {lab=stack1b}
N 2540 -180 2540 -210 {lab=vdd}
N 2540 -210 2540 -260 {lab=vdd}
N 2540 90 2570 90 {lab=vss}
C {lab_pin.sym} 2570 90 0 1 {name=l26 lab=vss}
N 2540 180 2540 210 {lab=vss}
N 2540 210 2540 260 {lab=vss}
N 2540 135 2640 135 {lab=stack1b}
C {sym/cap.sym} 2640 165 0 0 {name=C17 value=\{cwire\}}
N 2640 195 2640 260 {lab=vss}
N 2540 0 2720 0 {lab=precharge1}
N 2720 0 2800 0 {lab=precharge1}
C {sym/cap.sym} 2720 30 0 0 {name=C6 value=\{cwire\}}
N 2720 60 2720 260 {lab=vss}
T {N14: precharge, minimum
N15, N16: evaluate, minimum} 2460 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2880 -180 0 0 {name=N17 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 2880 90 0 0 {name=N18 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 2880 180 0 0 {name=N19 model=nmos_rvt nfin=2}
N 2800 0 2800 -180 {lab=precharge1}
N 2800 -180 2860 -180 {lab=precharge1}
N 2800 0 2800 180 {lab=precharge1}
N 2800 180 2860 180 {lab=precharge1}
C {lab_pin.sym} 2860 90 0 0 {name=l27 lab=clk}
N 2900 -150 2900 0 {lab=count1}
N 2900 0 2900 60 {lab=count1}
N 2900 120 2900 135 {lab=stack1c}
N 2900 135 2900 150 {lab=stack1c}
N 2900 -180 2900 -210 {lab=vdd}
N 2900 -210 2900 -260 {lab=vdd}
N 2900 90 2930 90 {lab=vss}
C {lab_pin.sym} 2930 90 0 1 {name=l28 lab=vss}
N 2900 180 2900 210 {lab=vss}
N 2900 210 2900 260 {lab=vss}
N 2900 135 3000 135 {lab=stack1c}
C {sym/cap.sym} 3000 165 0 0 {name=C18 value=\{cwire\}}
N 3000 195 3000 260 {lab=vss}
N 2900 0 3080 0 {lab=count1}
N 3080 0 3160 0 {lab=count1}
C {sym/cap.sym} 3080 30 0 0 {name=C2 value=\{cwire\}}
N 3080 60 3080 260 {lab=vss}
C {lab_wire.sym} 3160 0 0 0 {name=l29 lab=count1}
T {N17, N18, N19:
output stage, minimum} 2820 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3240 -180 0 0 {name=N21 model=pmos_rvt nfin=2}
C {sym/pfet.sym} 3240 -90 0 0 {name=N22 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 3240 90 0 0 {name=N23 model=nmos_rvt nfin=2}
N 3160 0 3160 -180 {lab=count1}
N 3160 -180 3220 -180 {lab=count1}
N 3160 0 3160 90 {lab=count1}
N 3160 90 3220 90 {lab=count1}
C {lab_pin.sym} 3220 -90 0 0 {name=l30 lab=clk}
N 3260 -150 3260 -135 {lab=stack2a}
N 3260 -135 3260 -120 {lab=stack2a}
N 3260 -60 3260 0 {lab=sample2}
N 3260 0 3260 60 {lab=sample2}
N 3260 -180 3260 -210 {lab=vdd}
N 3260 -210 3260 -260 {lab=vdd}
N 3260 -90 3290 -90 {lab=vdd}
C {lab_pin.sym} 3290 -90 0 1 {name=l31 lab=vdd}
N 3260 90 3260 120 {lab=vss}
N 3260 120 3260 260 {lab=vss}
N 3260 -135 3360 -135 {lab=stack2a}
C {sym/cap.sym} 3360 -105 0 0 {name=C19 value=\{cwire\}}
N 3360 -75 3360 -60 {lab=vss}
C {lab_pin.sym} 3360 -60 0 1 {name=l32 lab=vss}
N 3260 0 3440 0 {lab=sample2}
N 3440 0 3520 0 {lab=sample2}
C {sym/cap.sym} 3440 30 0 0 {name=C10 value=\{cwire\}}
N 3440 60 3440 260 {lab=vss}
T {N21, N23: input stage, minimum
N22: clocked pull-up} 3180 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3600 -180 0 0 {name=N24 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 3600 90 0 0 {name=N25 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 3600 180 0 0 {name=N26 model=nmos_rvt nfin=2}
N 3520 0 3520 90 {lab=sample2}
N 3520 90 3580 90 {lab=sample2}
C {lab_pin.sym} 3580 -180 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 3580 180 0 0 {name=l34 lab=clk}
N 3620 -150 3620 0 {lab=precharge2}
N 3620 0 3620 60 {lab=precharge2}
N 3620 120 3620 135 {lab=stack2b}
N 3620 135 3620 150 {lab=stack2b}
N 3620 -180 3620 -210 {lab=vdd}
N 3620 -210 3620 -260 {lab=vdd}
N 3620 90 3650 90 {lab=vss}
C {lab_pin.sym} 3650 90 0 1 {name=l35 lab=vss}
N 3620 180 3620 210 {lab=vss}
N 3620 210 3620 260 {lab=vss}
N 3620 135 3720 135 {lab=stack2b}
C {sym/cap.sym} 3720 165 0 0 {name=C20 value=\{cwire\}}
N 3720 195 3720 260 {lab=vss}
N 3620 0 3800 0 {lab=precharge2}
N 3800 0 3880 0 {lab=precharge2}
C {sym/cap.sym} 3800 30 0 0 {name=C7 value=\{cwire\}}
N 3800 60 3800 260 {lab=vss}
T {N24: precharge, minimum
N25, N26: evaluate, minimum} 3540 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3960 -180 0 0 {name=N27 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 3960 90 0 0 {name=N28 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 3960 180 0 0 {name=N29 model=nmos_rvt nfin=2}
N 3880 0 3880 -180 {lab=precharge2}
N 3880 -180 3940 -180 {lab=precharge2}
N 3880 0 3880 180 {lab=precharge2}
N 3880 180 3940 180 {lab=precharge2}
C {lab_pin.sym} 3940 90 0 0 {name=l36 lab=clk}
N 3980 -150 3980 0 {lab=count2}
N 3980 0 3980 60 {lab=count2}
N 3980 120 3980 135 {lab=stack2c}
N 3980 135 3980 150 {lab=stack2c}
N 3980 -180 3980 -210 {lab=vdd}
N 3980 -210 3980 -260 {lab=vdd}
N 3980 90 4010 90 {lab=vss}
C {lab_pin.sym} 4010 90 0 1 {name=l37 lab=vss}
N 3980 180 3980 210 {lab=vss}
N 3980 210 3980 260 {lab=vss}
N 3980 135 4080 135 {lab=stack2c}
C {sym/cap.sym} 4080 165 0 0 {name=C21 value=\{cwire\}}
N 4080 195 4080 260 {lab=vss}
N 3980 0 4160 0 {lab=count2}
N 4160 0 4300 0 {lab=count2}
C {sym/cap.sym} 4160 30 0 0 {name=C3 value=\{cwire\}}
N 4160 60 4160 260 {lab=vss}
C {lab_wire.sym} 4240 0 0 0 {name=l38 lab=count2}
T {N27, N28, N29:
output stage, minimum} 3900 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4320 -90 0 0 {name=N61P model=pmos_rvt nfin=4}
C {sym/nfet.sym} 4320 90 0 0 {name=N61N model=nmos_rvt nfin=3}
N 4300 -90 4300 0 {lab=count2}
N 4300 0 4300 90 {lab=count2}
N 4340 -60 4340 0 {lab=fb}
N 4340 0 4340 60 {lab=fb}
N 4340 -90 4340 -120 {lab=vdd}
N 4340 -120 4340 -260 {lab=vdd}
N 4340 90 4340 120 {lab=vss}
N 4340 120 4340 260 {lab=vss}
T {N61P, N61N:
drives the PFD input} 4280 280 0 0 0.2 0.2 {}
N 4340 0 4520 0 {lab=fb}
N 4520 0 4640 0 {lab=fb}
C {sym/cap.sym} 4520 30 0 0 {name=C24 value=\{cwire\}}
N 4520 60 4520 260 {lab=vss}
N -200 -260 20 -260 {lab=vdd}
N 20 -260 420 -260 {lab=vdd}
N 420 -260 700 -260 {lab=vdd}
N 700 -260 960 -260 {lab=vdd}
N 960 -260 1100 -260 {lab=vdd}
N 1100 -260 1460 -260 {lab=vdd}
N 1460 -260 1820 -260 {lab=vdd}
N 1820 -260 2180 -260 {lab=vdd}
N 2180 -260 2540 -260 {lab=vdd}
N 2540 -260 2900 -260 {lab=vdd}
N 2900 -260 3260 -260 {lab=vdd}
N 3260 -260 3620 -260 {lab=vdd}
N 3620 -260 3980 -260 {lab=vdd}
N 3980 -260 4340 -260 {lab=vdd}
N -200 260 20 260 {lab=vss}
N 20 260 200 260 {lab=vss}
N 200 260 420 260 {lab=vss}
N 420 260 520 260 {lab=vss}
N 520 260 700 260 {lab=vss}
N 700 260 780 260 {lab=vss}
N 780 260 1100 260 {lab=vss}
N 1100 260 1200 260 {lab=vss}
N 1200 260 1280 260 {lab=vss}
N 1280 260 1460 260 {lab=vss}
N 1460 260 1560 260 {lab=vss}
N 1560 260 1640 260 {lab=vss}
N 1640 260 1820 260 {lab=vss}
N 1820 260 1920 260 {lab=vss}
N 1920 260 2000 260 {lab=vss}
N 2000 260 2180 260 {lab=vss}
N 2180 260 2360 260 {lab=vss}
N 2360 260 2540 260 {lab=vss}
N 2540 260 2640 260 {lab=vss}
N 2640 260 2720 260 {lab=vss}
N 2720 260 2900 260 {lab=vss}
N 2900 260 3000 260 {lab=vss}
N 3000 260 3080 260 {lab=vss}
N 3080 260 3260 260 {lab=vss}
N 3260 260 3440 260 {lab=vss}
N 3440 260 3620 260 {lab=vss}
N 3620 260 3720 260 {lab=vss}
N 3720 260 3800 260 {lab=vss}
N 3800 260 3980 260 {lab=vss}
N 3980 260 4080 260 {lab=vss}
N 4080 260 4160 260 {lab=vss}
N 4160 260 4340 260 {lab=vss}
N 4340 260 4520 260 {lab=vss}
