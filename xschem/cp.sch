v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS diode, two gates in series} 120 -200 0 0 0.2 0.2 {}
T {UP source 1:1} 720 -200 0 0 0.2 0.2 {}
T {steering, low Vth for headroom} 400 300 0 0 0.2 0.2 {}
T {DOWN sink, same gate as the replica} 500 690 0 0 0.2 0.2 {}
T {unity gain, NMOS half works at the top of the window} 1240 -200 0 0 0.2 0.2 {}
T {PMOS half works at the bottom of the window} 1840 -200 0 0 0.2 0.2 {}
T {copy for the amplifier tails} 2560 -200 0 0 0.2 0.2 {}
T {replica of the UP source and its switch} 2880 -200 0 0 0.2 0.2 {}
T {always-on switch replicas} 2980 300 0 0 0.2 0.2 {}
T {replica DOWN sink} 2950 700 0 0 0.2 0.2 {}
T {sets the DOWN sink so that the replica node sits at vctrl; regular Vt keeps its tail node high enough for the output at vctrl 0.5 V when fast and hot} 3260 -240 0 0 0.2 0.2 {}
T {dominant pole of the matching loop} 3580 190 0 0 0.2 0.2 {}
N 0 -80 3720 -80 {lab=vdd}
N 0 780 3720 780 {lab=vss}
N 280 -80 280 -30 {lab=vdd}
N 250 0 280 0 {lab=vdd}
N 250 -80 250 0 {lab=vdd}
N 250 140 280 140 {lab=vdd}
N 280 30 280 40 {lab=#net1}
N 280 40 280 110 {lab=#net1}
N 160 40 280 40 {lab=#net1}
N 320 0 350 0 {lab=itail_copy}
N 350 0 350 70 {lab=itail_copy}
N 350 70 350 140 {lab=itail_copy}
N 320 140 350 140 {lab=itail_copy}
N 280 170 280 200 {lab=itail_copy}
N 280 200 350 200 {lab=itail_copy}
N 350 140 350 200 {lab=itail_copy}
N 0 200 180 200 {lab=itail_copy}
N 180 200 280 200 {lab=itail_copy}
N 820 -80 820 -30 {lab=vdd}
N 820 0 850 0 {lab=vdd}
N 850 -80 850 0 {lab=vdd}
N 820 140 850 140 {lab=vdd}
N 750 0 780 0 {lab=itail_copy}
N 750 0 750 70 {lab=itail_copy}
N 750 70 750 140 {lab=itail_copy}
N 750 140 780 140 {lab=itail_copy}
N 350 70 750 70 {lab=itail_copy}
N 820 30 820 40 {lab=#net2}
N 820 40 820 110 {lab=#net2}
N 820 40 920 40 {lab=#net2}
N 720 280 750 280 {lab=vdd}
N 890 280 920 280 {lab=vdd}
N 820 170 820 230 {lab=#net3}
N 720 230 720 250 {lab=#net3}
N 720 230 820 230 {lab=#net3}
N 820 230 920 230 {lab=#net3}
N 920 230 920 250 {lab=#net3}
N 620 230 720 230 {lab=#net3}
N 720 420 750 420 {lab=vss}
N 890 420 920 420 {lab=vss}
N 820 560 850 560 {lab=vss}
N 820 730 820 780 {lab=vss}
N 820 700 850 700 {lab=vss}
N 850 700 850 780 {lab=vss}
N 720 450 720 470 {lab=#net4}
N 720 470 820 470 {lab=#net4}
N 820 470 920 470 {lab=#net4}
N 920 450 920 470 {lab=#net4}
N 820 470 820 530 {lab=#net4}
N 620 470 720 470 {lab=#net4}
N 820 590 820 600 {lab=#net5}
N 820 600 820 670 {lab=#net5}
N 820 600 920 600 {lab=#net5}
N 750 560 780 560 {lab=nctl}
N 750 560 750 700 {lab=nctl}
N 750 700 780 700 {lab=nctl}
N 710 560 750 560 {lab=nctl}
N 0 280 680 280 {lab=upb}
N 0 420 680 420 {lab=dn}
N 0 -130 990 -130 {lab=up}
N 990 -130 990 280 {lab=up}
N 960 280 990 280 {lab=up}
N 0 880 990 880 {lab=dnb}
N 990 420 990 880 {lab=dnb}
N 960 420 990 420 {lab=dnb}
N 720 310 720 350 {lab=vctrl}
N 720 350 720 390 {lab=vctrl}
N 600 350 720 350 {lab=vctrl}
N 920 310 920 350 {lab=dump}
N 920 350 920 390 {lab=dump}
N 1340 -80 1340 -30 {lab=vdd}
N 1310 0 1340 0 {lab=vdd}
N 1310 -80 1310 0 {lab=vdd}
N 1540 -80 1540 -30 {lab=vdd}
N 1540 0 1570 0 {lab=vdd}
N 1570 -80 1570 0 {lab=vdd}
N 1340 280 1370 280 {lab=vss}
N 1510 280 1540 280 {lab=vss}
N 1380 0 1440 0 {lab=#net6}
N 1440 0 1500 0 {lab=#net6}
N 1540 30 1540 60 {lab=#net6}
N 1440 60 1540 60 {lab=#net6}
N 1440 0 1440 60 {lab=#net6}
N 1540 60 1540 100 {lab=#net6}
N 1540 100 1540 250 {lab=#net6}
N 1540 100 1620 100 {lab=#net6}
N 1340 30 1340 140 {lab=dump}
N 1340 140 1340 250 {lab=dump}
N 920 350 1270 350 {lab=dump}
N 1270 280 1270 350 {lab=dump}
N 1270 280 1300 280 {lab=dump}
N 1270 140 1270 280 {lab=dump}
N 1270 140 1340 140 {lab=dump}
N 1040 350 1040 360 {lab=dump}
N 1580 280 1610 280 {lab=vctrl}
N 1340 310 1340 350 {lab=#net7}
N 1340 350 1440 350 {lab=#net7}
N 1440 350 1540 350 {lab=#net7}
N 1540 310 1540 350 {lab=#net7}
N 1440 560 1470 560 {lab=vss}
N 1440 730 1440 780 {lab=vss}
N 1440 700 1470 700 {lab=vss}
N 1470 700 1470 780 {lab=vss}
N 1440 350 1440 400 {lab=#net7}
N 1440 400 1440 530 {lab=#net7}
N 1440 400 1540 400 {lab=#net7}
N 1440 590 1440 600 {lab=#net8}
N 1440 600 1440 670 {lab=#net8}
N 1440 600 1540 600 {lab=#net8}
N 1370 560 1400 560 {lab=nbias}
N 1370 560 1370 700 {lab=nbias}
N 1370 700 1400 700 {lab=nbias}
N 1330 560 1370 560 {lab=nbias}
N 2040 -80 2040 -30 {lab=vdd}
N 2040 0 2070 0 {lab=vdd}
N 2070 -80 2070 0 {lab=vdd}
N 2040 140 2070 140 {lab=vdd}
N 1940 280 1970 280 {lab=vdd}
N 2110 280 2140 280 {lab=vdd}
N 1940 590 1940 780 {lab=vss}
N 1910 560 1940 560 {lab=vss}
N 1910 560 1910 780 {lab=vss}
N 2140 590 2140 780 {lab=vss}
N 2140 560 2170 560 {lab=vss}
N 2170 560 2170 780 {lab=vss}
N 1970 0 2000 0 {lab=itail_copy}
N 1970 0 1970 140 {lab=itail_copy}
N 1970 140 2000 140 {lab=itail_copy}
N 1930 0 1970 0 {lab=itail_copy}
N 2040 30 2040 40 {lab=#net9}
N 2040 40 2040 110 {lab=#net9}
N 2040 40 2140 40 {lab=#net9}
N 2040 170 2040 210 {lab=#net10}
N 1940 210 1940 250 {lab=#net10}
N 1940 210 2040 210 {lab=#net10}
N 2040 210 2140 210 {lab=#net10}
N 2140 210 2140 250 {lab=#net10}
N 2140 210 2300 210 {lab=#net10}
N 1940 310 1940 420 {lab=dump}
N 1940 420 1940 530 {lab=dump}
N 1870 420 1940 420 {lab=dump}
N 1870 280 1870 420 {lab=dump}
N 1870 280 1900 280 {lab=dump}
N 1830 420 1870 420 {lab=dump}
N 2180 280 2210 280 {lab=vctrl}
N 2140 310 2140 350 {lab=#net11}
N 2140 350 2140 530 {lab=#net11}
N 2140 350 2240 350 {lab=#net11}
N 1980 560 2040 560 {lab=#net11}
N 2040 560 2100 560 {lab=#net11}
N 2040 500 2140 500 {lab=#net11}
N 2040 500 2040 560 {lab=#net11}
N 2520 -80 2520 -30 {lab=vdd}
N 2520 0 2550 0 {lab=vdd}
N 2550 -80 2550 0 {lab=vdd}
N 2520 140 2550 140 {lab=vdd}
N 2520 560 2550 560 {lab=vss}
N 2520 730 2520 780 {lab=vss}
N 2520 700 2550 700 {lab=vss}
N 2550 700 2550 780 {lab=vss}
N 2450 0 2480 0 {lab=itail_copy}
N 2450 0 2450 140 {lab=itail_copy}
N 2450 140 2480 140 {lab=itail_copy}
N 2410 0 2450 0 {lab=itail_copy}
N 2520 30 2520 40 {lab=#net12}
N 2520 40 2520 110 {lab=#net12}
N 2520 40 2620 40 {lab=#net12}
N 2520 170 2520 480 {lab=nbias}
N 2520 480 2520 530 {lab=nbias}
N 2450 560 2480 560 {lab=nbias}
N 2450 560 2450 700 {lab=nbias}
N 2450 700 2480 700 {lab=nbias}
N 2450 480 2450 560 {lab=nbias}
N 2450 480 2520 480 {lab=nbias}
N 2520 350 2600 350 {lab=nbias}
N 2600 350 2660 350 {lab=nbias}
N 2520 590 2520 600 {lab=#net13}
N 2520 600 2520 670 {lab=#net13}
N 2520 600 2620 600 {lab=#net13}
N 2840 -80 2840 -30 {lab=vdd}
N 2840 0 2870 0 {lab=vdd}
N 2870 -80 2870 0 {lab=vdd}
N 2840 140 2870 140 {lab=vdd}
N 2840 280 2870 280 {lab=vdd}
N 2840 420 2870 420 {lab=vss}
N 2840 560 2870 560 {lab=vss}
N 2840 730 2840 780 {lab=vss}
N 2840 700 2870 700 {lab=vss}
N 2870 700 2870 780 {lab=vss}
N 2770 0 2800 0 {lab=itail_copy}
N 2770 0 2770 140 {lab=itail_copy}
N 2770 140 2800 140 {lab=itail_copy}
N 2730 0 2770 0 {lab=itail_copy}
N 2840 30 2840 40 {lab=#net14}
N 2840 40 2840 110 {lab=#net14}
N 2840 40 2940 40 {lab=#net14}
N 2840 170 2840 180 {lab=#net15}
N 2840 180 2840 250 {lab=#net15}
N 2840 180 2940 180 {lab=#net15}
N 2770 280 2800 280 {lab=vss}
N 2770 420 2800 420 {lab=vdd}
N 2840 450 2840 460 {lab=#net16}
N 2840 460 2840 530 {lab=#net16}
N 2840 460 2940 460 {lab=#net16}
N 2840 590 2840 600 {lab=#net17}
N 2840 600 2840 670 {lab=#net17}
N 2840 600 2940 600 {lab=#net17}
N 2770 560 2800 560 {lab=nctl}
N 2770 560 2770 700 {lab=nctl}
N 2770 700 2800 700 {lab=nctl}
N 2730 700 2770 700 {lab=nctl}
N 3360 -80 3360 -30 {lab=vdd}
N 3330 0 3360 0 {lab=vdd}
N 3330 -80 3330 0 {lab=vdd}
N 3560 -80 3560 -30 {lab=vdd}
N 3560 0 3590 0 {lab=vdd}
N 3590 -80 3590 0 {lab=vdd}
N 3360 280 3390 280 {lab=vss}
N 3530 280 3560 280 {lab=vss}
N 3460 560 3490 560 {lab=vss}
N 3460 730 3460 780 {lab=vss}
N 3460 700 3490 700 {lab=vss}
N 3490 700 3490 780 {lab=vss}
N 3400 0 3460 0 {lab=#net18}
N 3460 0 3520 0 {lab=#net18}
N 3360 30 3360 60 {lab=#net18}
N 3360 60 3460 60 {lab=#net18}
N 3460 0 3460 60 {lab=#net18}
N 3360 60 3360 100 {lab=#net18}
N 3360 100 3360 250 {lab=#net18}
N 3360 100 3420 100 {lab=#net18}
N 3560 30 3560 100 {lab=nctl}
N 3560 100 3560 250 {lab=nctl}
N 2840 310 2840 350 {lab=#net19}
N 2840 350 2840 390 {lab=#net19}
N 2840 350 3290 350 {lab=#net19}
N 3290 280 3290 350 {lab=#net19}
N 3290 280 3320 280 {lab=#net19}
N 3020 350 3020 360 {lab=#net19}
N 3360 310 3360 350 {lab=#net20}
N 3360 350 3460 350 {lab=#net20}
N 3460 350 3560 350 {lab=#net20}
N 3560 310 3560 350 {lab=#net20}
N 3460 350 3460 400 {lab=#net20}
N 3460 400 3460 530 {lab=#net20}
N 3460 400 3560 400 {lab=#net20}
N 3460 590 3460 600 {lab=#net21}
N 3460 600 3460 670 {lab=#net21}
N 3460 600 3560 600 {lab=#net21}
N 3390 560 3420 560 {lab=nbias}
N 3390 560 3390 700 {lab=nbias}
N 3390 700 3420 700 {lab=nbias}
N 3350 560 3390 560 {lab=nbias}
N 3600 280 3740 280 {lab=vctrl}
N 3740 280 3820 280 {lab=vctrl}
N 3560 100 3600 100 {lab=nctl}
N 3600 100 3720 100 {lab=nctl}
N 3720 100 3780 100 {lab=nctl}
C {ipin.sym} 0 -130 0 0 {name=p1 lab=up}
C {ipin.sym} 0 280 0 0 {name=p2 lab=upb}
C {ipin.sym} 0 420 0 0 {name=p3 lab=dn}
C {ipin.sym} 0 880 0 0 {name=p4 lab=dnb}
C {iopin.sym} 0 200 0 1 {name=p5 lab=itail_copy}
C {iopin.sym} 3820 280 0 0 {name=p6 lab=vctrl}
C {iopin.sym} 0 -80 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 780 0 1 {name=p8 lab=vss}
C {sym/pfet.sym} 300 0 0 1 {name=N1 model=pmos_lvt nfin=16}
C {sym/pfet.sym} 300 140 0 1 {name=N2 model=pmos_lvt nfin=16}
C {lab_pin.sym} 250 140 0 0 {name=l1 lab=vdd}
C {sym/cap.sym} 160 70 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 160 100 0 1 {name=l2 lab=vss}
C {sym/cap.sym} 180 230 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 180 260 0 1 {name=l3 lab=vss}
C {sym/pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt nfin=16}
C {sym/pfet.sym} 800 140 0 0 {name=N4 model=pmos_lvt nfin=16}
C {lab_pin.sym} 850 140 0 1 {name=l4 lab=vdd}
C {sym/cap.sym} 920 70 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 920 100 0 1 {name=l5 lab=vss}
C {sym/pfet.sym} 700 280 0 0 {name=N23 model=pmos_slvt nfin=16}
C {lab_pin.sym} 750 280 0 1 {name=l6 lab=vdd}
C {sym/pfet.sym} 940 280 0 1 {name=N24 model=pmos_slvt nfin=16}
C {lab_pin.sym} 890 280 0 0 {name=l7 lab=vdd}
C {sym/cap.sym} 620 200 2 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 620 170 0 1 {name=l8 lab=vss}
C {sym/nfet.sym} 700 420 0 0 {name=N25 model=nmos_slvt nfin=16}
C {lab_pin.sym} 750 420 0 1 {name=l9 lab=vss}
C {sym/nfet.sym} 940 420 0 1 {name=N26 model=nmos_slvt nfin=16}
C {lab_pin.sym} 890 420 0 0 {name=l10 lab=vss}
C {sym/nfet.sym} 800 560 0 0 {name=N21 model=nmos_lvt nfin=8}
C {lab_pin.sym} 850 560 0 1 {name=l11 lab=vss}
C {sym/nfet.sym} 800 700 0 0 {name=N22 model=nmos_lvt nfin=8}
C {sym/cap.sym} 620 500 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 620 530 0 1 {name=l12 lab=vss}
C {sym/cap.sym} 920 630 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 920 660 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 710 560 0 0 {name=l14 lab=nctl}
C {lab_pin.sym} 600 350 0 0 {name=l15 lab=vctrl}
C {sym/pfet.sym} 1360 0 0 1 {name=N30 model=pmos_lvt nfin=8}
C {sym/pfet.sym} 1520 0 0 0 {name=N29 model=pmos_lvt nfin=8}
C {sym/nfet.sym} 1320 280 0 0 {name=N28 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1370 280 0 1 {name=l16 lab=vss}
C {sym/nfet.sym} 1560 280 0 1 {name=N27 model=nmos_slvt nfin=8}
C {lab_pin.sym} 1510 280 0 0 {name=l17 lab=vss}
C {sym/cap.sym} 1620 130 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 1620 160 0 1 {name=l18 lab=vss}
C {sym/cap.sym} 1040 390 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 1040 420 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 1140 350 0 0 {name=l20 lab=dump}
C {lab_pin.sym} 1610 280 0 1 {name=l21 lab=vctrl}
C {sym/nfet.sym} 1420 560 0 0 {name=N31 model=nmos_lvt nfin=12}
C {lab_pin.sym} 1470 560 0 1 {name=l22 lab=vss}
C {sym/nfet.sym} 1420 700 0 0 {name=N32 model=nmos_lvt nfin=12}
C {sym/cap.sym} 1540 430 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 1540 460 0 1 {name=l23 lab=vss}
C {sym/cap.sym} 1540 630 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 1540 660 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1330 560 0 0 {name=l25 lab=nbias}
C {sym/pfet.sym} 2020 0 0 0 {name=N37 model=pmos_lvt nfin=24}
C {sym/pfet.sym} 2020 140 0 0 {name=N38 model=pmos_lvt nfin=24}
C {lab_pin.sym} 2070 140 0 1 {name=l26 lab=vdd}
C {sym/pfet.sym} 1920 280 0 0 {name=N34 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1970 280 0 1 {name=l27 lab=vdd}
C {sym/pfet.sym} 2160 280 0 1 {name=N33 model=pmos_slvt nfin=8}
C {lab_pin.sym} 2110 280 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 1960 560 0 1 {name=N36 model=nmos_lvt nfin=8}
C {sym/nfet.sym} 2120 560 0 0 {name=N35 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1930 0 0 0 {name=l29 lab=itail_copy}
C {sym/cap.sym} 2140 70 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 2140 100 0 1 {name=l30 lab=vss}
C {sym/cap.sym} 2300 240 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 2300 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1830 420 0 0 {name=l32 lab=dump}
C {lab_pin.sym} 2210 280 0 1 {name=l33 lab=vctrl}
C {sym/cap.sym} 2240 380 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 2240 410 0 1 {name=l34 lab=vss}
C {sym/pfet.sym} 2500 0 0 0 {name=N5 model=pmos_lvt nfin=16}
C {sym/pfet.sym} 2500 140 0 0 {name=N6 model=pmos_lvt nfin=16}
C {lab_pin.sym} 2550 140 0 1 {name=l35 lab=vdd}
C {sym/nfet.sym} 2500 560 0 0 {name=N7 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2550 560 0 1 {name=l36 lab=vss}
C {sym/nfet.sym} 2500 700 0 0 {name=N8 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2410 0 0 0 {name=l37 lab=itail_copy}
C {sym/cap.sym} 2620 70 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 2620 100 0 1 {name=l38 lab=vss}
C {sym/cap.sym} 2600 380 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 2600 410 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2660 350 0 1 {name=l40 lab=nbias}
C {sym/cap.sym} 2620 630 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 2620 660 0 1 {name=l41 lab=vss}
C {sym/pfet.sym} 2820 0 0 0 {name=N9 model=pmos_lvt nfin=16}
C {sym/pfet.sym} 2820 140 0 0 {name=N10 model=pmos_lvt nfin=16}
C {lab_pin.sym} 2870 140 0 1 {name=l42 lab=vdd}
C {sym/pfet.sym} 2820 280 0 0 {name=N11 model=pmos_slvt nfin=16}
C {lab_pin.sym} 2870 280 0 1 {name=l43 lab=vdd}
C {sym/nfet.sym} 2820 420 0 0 {name=N12 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2870 420 0 1 {name=l44 lab=vss}
C {sym/nfet.sym} 2820 560 0 0 {name=N13 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2870 560 0 1 {name=l45 lab=vss}
C {sym/nfet.sym} 2820 700 0 0 {name=N14 model=nmos_lvt nfin=8}
C {lab_pin.sym} 2730 0 0 0 {name=l46 lab=itail_copy}
C {sym/cap.sym} 2940 70 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 2940 100 0 1 {name=l47 lab=vss}
C {sym/cap.sym} 2940 210 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 2940 240 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2770 280 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2770 420 0 0 {name=l50 lab=vdd}
C {sym/cap.sym} 2940 490 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 2940 520 0 1 {name=l51 lab=vss}
C {sym/cap.sym} 2940 630 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 2940 660 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2730 700 0 0 {name=l53 lab=nctl}
C {sym/pfet.sym} 3380 0 0 1 {name=N17 model=pmos_lvt nfin=8}
C {sym/pfet.sym} 3540 0 0 0 {name=N18 model=pmos_lvt nfin=8}
C {sym/nfet.sym} 3340 280 0 0 {name=N15 model=nmos_rvt nfin=8}
C {lab_pin.sym} 3390 280 0 1 {name=l54 lab=vss}
C {sym/nfet.sym} 3580 280 0 1 {name=N16 model=nmos_rvt nfin=8}
C {lab_pin.sym} 3530 280 0 0 {name=l55 lab=vss}
C {sym/nfet.sym} 3440 560 0 0 {name=N19 model=nmos_lvt nfin=4}
C {lab_pin.sym} 3490 560 0 1 {name=l56 lab=vss}
C {sym/nfet.sym} 3440 700 0 0 {name=N20 model=nmos_lvt nfin=4}
C {sym/cap.sym} 3420 130 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 3420 160 0 1 {name=l57 lab=vss}
C {sym/cap.sym} 3020 390 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 3020 420 0 1 {name=l58 lab=vss}
C {sym/cap.sym} 3560 430 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 3560 460 0 1 {name=l59 lab=vss}
C {sym/cap.sym} 3560 630 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 3560 660 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 3350 560 0 0 {name=l61 lab=nbias}
C {sym/cap.sym} 3740 310 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 3740 340 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 3780 100 0 1 {name=l63 lab=nctl}
C {sym/cap.sym} 3600 130 0 0 {name=C1 value=\{400f*cscale\}}
C {lab_pin.sym} 3600 160 0 1 {name=l64 lab=vss}
C {sym/cap.sym} 3720 130 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 3720 160 0 1 {name=l65 lab=vss}
