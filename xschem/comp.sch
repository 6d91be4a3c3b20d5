v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -720 -400 2540 -400 {lab=vdd}
N -720 300 2540 300 {lab=vss}
N -580 -210 -580 -230 {lab=vdd}
N -580 -60 -580 -40 {lab=vss}
N -580 -90 -560 -90 {lab=vss}
N -580 -180 -560 -180 {lab=vdd}
N -620 -180 -620 -135 {lab=swap}
N -620 -135 -620 -90 {lab=swap}
N -720 -135 -620 -135 {lab=swap}
N -580 -150 -580 -135 {lab=swapb}
N -580 -135 -580 -120 {lab=swapb}
N -580 -135 -480 -135 {lab=swapb}
N -480 -135 -440 -135 {lab=swapb}
N -480 -75 -480 -65 {lab=vss}
N -720 240 -680 240 {lab=clk}
N -160 -280 60 -280 {lab=inp}
N -160 -220 60 -220 {lab=}
N -200 -250 -220 -250 {lab=swapb}
N 20 -250 0 -250 {lab=swap}
N -160 -250 -140 -250 {lab=vss}
N 60 -250 80 -250 {lab=vdd}
N -160 -130 60 -130 {lab=inn}
N -160 -70 60 -70 {lab=}
N -200 -100 -220 -100 {lab=swapb}
N 20 -100 0 -100 {lab=swap}
N -160 -100 -140 -100 {lab=vss}
N 60 -100 80 -100 {lab=vdd}
N -160 20 60 20 {lab=inp}
N -160 80 60 80 {lab=}
N -200 50 -220 50 {lab=swap}
N 20 50 0 50 {lab=swapb}
N -160 50 -140 50 {lab=vss}
N 60 50 80 50 {lab=vdd}
N -160 170 60 170 {lab=inn}
N -160 230 60 230 {lab=}
N -200 200 -220 200 {lab=swap}
N 20 200 0 200 {lab=swapb}
N -160 200 -140 200 {lab=vss}
N 60 200 80 200 {lab=vdd}
N -340 -310 -160 -310 {lab=}
N -160 -310 -160 -280 {lab=}
N -340 -10 -160 -10 {lab=}
N -160 -10 -160 20 {lab=}
N -310 -160 -160 -160 {lab=}
N -160 -160 -160 -130 {lab=}
N -310 140 -160 140 {lab=}
N -160 140 -160 170 {lab=}
N -720 -310 -340 -310 {lab=inp}
N -340 -310 -340 -10 {lab=inp}
N -720 140 -310 140 {lab=inn}
N -310 -160 -310 140 {lab=inn}
N 60 -220 220 -220 {lab=}
N 60 230 220 230 {lab=}
N 60 -70 180 -70 {lab=}
N 60 80 180 80 {lab=}
N 220 -220 220 60 {lab=#net1}
N 220 60 220 230 {lab=#net1}
N 180 -70 180 80 {lab=gn}
N 700 -350 700 -400 {lab=vdd}
N 700 -320 680 -320 {lab=vdd}
N 900 -350 900 -400 {lab=vdd}
N 900 -320 920 -320 {lab=vdd}
N 700 -140 680 -140 {lab=vss}
N 900 -140 920 -140 {lab=vss}
N 700 60 720 60 {lab=vss}
N 900 60 880 60 {lab=vss}
N 800 220 820 220 {lab=vss}
N 800 250 800 300 {lab=vss}
N 700 -290 700 -220 {lab=outp}
N 700 -220 700 -170 {lab=outp}
N 900 -290 900 -250 {lab=outn}
N 900 -250 900 -170 {lab=outn}
N 740 -320 740 -250 {lab=outn}
N 740 -250 740 -140 {lab=outn}
N 860 -320 860 -220 {lab=outp}
N 860 -220 860 -140 {lab=outp}
N 740 -250 900 -250 {lab=outn}
N 860 -220 700 -220 {lab=outp}
N 700 -110 700 -70 {lab=#net2}
N 700 -70 700 30 {lab=#net2}
N 900 -110 900 -70 {lab=dn}
N 900 -70 900 30 {lab=dn}
N 700 90 700 130 {lab=#net3}
N 700 130 800 130 {lab=#net3}
N 800 130 900 130 {lab=#net3}
N 900 130 900 90 {lab=#net3}
N 800 130 800 190 {lab=#net3}
N 700 130 600 130 {lab=#net3}
N 600 190 600 300 {lab=vss}
N 760 220 740 220 {lab=clk}
N 220 60 260 60 {lab=#net1}
N 260 60 660 60 {lab=#net1}
N 260 120 260 300 {lab=vss}
N 940 60 980 60 {lab=gn}
N 980 60 1000 60 {lab=gn}
N 980 120 980 300 {lab=vss}
N 560 -350 560 -400 {lab=vdd}
N 560 -320 580 -320 {lab=vdd}
N 520 -320 500 -320 {lab=clk}
N 360 -350 360 -400 {lab=vdd}
N 360 -320 380 -320 {lab=vdd}
N 320 -320 300 -320 {lab=clk}
N 1040 -350 1040 -400 {lab=vdd}
N 1040 -320 1020 -320 {lab=vdd}
N 1080 -320 1100 -320 {lab=clk}
N 1240 -350 1240 -400 {lab=vdd}
N 1240 -320 1220 -320 {lab=vdd}
N 1280 -320 1300 -320 {lab=clk}
N 560 -290 640 -290 {lab=outp}
N 640 -290 700 -290 {lab=outp}
N 640 -230 640 -220 {lab=vss}
N 1040 -290 960 -290 {lab=outn}
N 960 -290 900 -290 {lab=outn}
N 960 -230 960 -220 {lab=vss}
N 360 -290 360 -220 {lab=#net2}
N 360 -220 360 -70 {lab=#net2}
N 360 -70 700 -70 {lab=#net2}
N 360 -220 420 -220 {lab=#net2}
N 420 -160 420 -150 {lab=vss}
N 1240 -290 1240 -220 {lab=dn}
N 1240 -220 1240 -70 {lab=dn}
N 1240 -70 900 -70 {lab=dn}
N 1240 -220 1280 -220 {lab=dn}
N 1280 -160 1280 -150 {lab=vss}
N 1460 -350 1460 -400 {lab=vdd}
N 1460 250 1460 300 {lab=vss}
N 1460 -320 1480 -320 {lab=vdd}
N 1460 220 1480 220 {lab=vss}
N 1460 -290 1460 -20 {lab=setp}
N 1460 -20 1460 190 {lab=setp}
N 1420 -320 1420 -20 {lab=outp}
N 1420 -20 1420 220 {lab=outp}
N 1420 -20 1380 -20 {lab=outp}
N 1460 -20 1500 -20 {lab=setp}
N 1500 -20 1540 -20 {lab=setp}
N 1500 40 1500 50 {lab=vss}
N 1660 -350 1660 -400 {lab=vdd}
N 1660 250 1660 300 {lab=vss}
N 1660 -320 1680 -320 {lab=vdd}
N 1660 220 1680 220 {lab=vss}
N 1660 -290 1660 100 {lab=#net4}
N 1660 100 1660 190 {lab=#net4}
N 1620 -320 1620 100 {lab=outn}
N 1620 100 1620 220 {lab=outn}
N 1620 100 1580 100 {lab=outn}
N 1860 -320 1880 -320 {lab=vdd}
N 1860 -120 1840 -120 {lab=vdd}
N 2340 -320 2320 -320 {lab=vdd}
N 2340 -120 2360 -120 {lab=vdd}
N 1860 220 1880 220 {lab=vss}
N 1860 250 1860 300 {lab=vss}
N 2000 220 1980 220 {lab=vss}
N 2000 250 2000 300 {lab=vss}
N 2340 220 2320 220 {lab=vss}
N 2340 250 2340 300 {lab=vss}
N 2200 220 2220 220 {lab=vss}
N 2200 250 2200 300 {lab=vss}
N 1860 -350 1860 -400 {lab=vdd}
N 2340 -350 2340 -400 {lab=vdd}
N 1860 -290 1860 -260 {lab=#net5}
N 1860 -260 1860 -150 {lab=#net5}
N 1860 -260 1940 -260 {lab=#net5}
N 1940 -200 1940 -190 {lab=vss}
N 2340 -290 2340 -260 {lab=#net6}
N 2340 -260 2340 -150 {lab=#net6}
N 2340 -260 2260 -260 {lab=#net6}
N 2260 -200 2260 -190 {lab=vss}
N 1660 100 1740 100 {lab=#net4}
N 1740 100 1780 100 {lab=#net4}
N 1740 160 1740 170 {lab=vss}
N 1820 -320 1780 -320 {lab=#net4}
N 1780 -320 1780 100 {lab=#net4}
N 1780 100 1780 220 {lab=#net4}
N 1780 220 1820 220 {lab=#net4}
N 2380 -320 2400 -320 {lab=setp}
N 2380 220 2400 220 {lab=setp}
N 1860 -90 1860 -60 {lab=q}
N 1860 -60 1860 20 {lab=q}
N 1860 20 1860 150 {lab=q}
N 1860 150 1860 190 {lab=q}
N 1860 150 2000 150 {lab=q}
N 2000 150 2000 190 {lab=q}
N 2340 -90 2340 -20 {lab=qb}
N 2340 -20 2340 60 {lab=qb}
N 2340 60 2340 150 {lab=qb}
N 2340 150 2340 190 {lab=qb}
N 2340 150 2200 150 {lab=qb}
N 2200 150 2200 190 {lab=qb}
N 1860 -60 2160 -60 {lab=q}
N 2160 -120 2160 -60 {lab=q}
N 2160 -60 2160 220 {lab=q}
N 2160 -120 2300 -120 {lab=q}
N 2340 -20 2040 -20 {lab=qb}
N 2040 -120 2040 -20 {lab=qb}
N 2040 -20 2040 220 {lab=qb}
N 2040 -120 1900 -120 {lab=qb}
N 1860 20 1820 20 {lab=q}
N 1820 80 1820 90 {lab=vss}
N 2340 60 2380 60 {lab=qb}
N 2380 120 2380 130 {lab=vss}
N 2540 -350 2540 -400 {lab=vdd}
N 2540 250 2540 300 {lab=vss}
N 2540 -320 2560 -320 {lab=vdd}
N 2540 220 2560 220 {lab=vss}
N 2540 -290 2540 -20 {lab=out}
N 2540 -20 2540 190 {lab=out}
N 2500 -320 2500 -20 {lab=qb}
N 2500 -20 2500 220 {lab=qb}
N 2340 -20 2420 -20 {lab=qb}
N 2420 -20 2500 -20 {lab=qb}
N 2540 -20 2720 -20 {lab=out}
C {ipin.sym} -720 -310 0 0 {name=p1 lab=inp}
C {ipin.sym} -720 140 0 0 {name=p2 lab=inn}
C {ipin.sym} -720 -135 0 0 {name=p3 lab=swap}
C {ipin.sym} -720 240 0 0 {name=p4 lab=clk}
C {opin.sym} 2720 -20 0 0 {name=p5 lab=out}
C {iopin.sym} -720 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} -720 300 0 1 {name=p7 lab=vss}
C {sym/nfet.sym} -600 -90 0 0 {name=N1 model=nmos_rvt nfin=2}
C {sym/pfet.sym} -600 -180 0 0 {name=N2 model=pmos_rvt nfin=2}
C {sym/nfet.sym} -180 -250 0 0 {name=N3 model=nmos_slvt nfin=8}
C {sym/pfet.sym} 40 -250 2 1 {name=N4 model=pmos_slvt nfin=8}
C {sym/nfet.sym} -180 -100 0 0 {name=N5 model=nmos_slvt nfin=8}
C {sym/pfet.sym} 40 -100 2 1 {name=N6 model=pmos_slvt nfin=8}
C {sym/nfet.sym} -180 50 0 0 {name=N7 model=nmos_slvt nfin=8}
C {sym/pfet.sym} 40 50 2 1 {name=N8 model=pmos_slvt nfin=8}
C {sym/nfet.sym} -180 200 0 0 {name=N9 model=nmos_slvt nfin=8}
C {sym/pfet.sym} 40 200 2 1 {name=N10 model=pmos_slvt nfin=8}
C {sym/nfet.sym} 780 220 0 0 {name=N11 model=nmos_rvt nfin=6}
C {sym/nfet.sym} 680 60 0 0 {name=N12 model=nmos_lvt nfin=8}
C {sym/nfet.sym} 920 60 0 1 {name=N13 model=nmos_lvt nfin=8}
C {sym/nfet.sym} 720 -140 0 1 {name=N14 model=nmos_rvt nfin=4}
C {sym/nfet.sym} 880 -140 0 0 {name=N15 model=nmos_rvt nfin=4}
C {sym/pfet.sym} 720 -320 0 1 {name=N16 model=pmos_rvt nfin=4}
C {sym/pfet.sym} 880 -320 0 0 {name=N17 model=pmos_rvt nfin=4}
C {sym/pfet.sym} 540 -320 0 0 {name=N18 model=pmos_rvt nfin=2}
C {sym/pfet.sym} 1060 -320 0 1 {name=N19 model=pmos_rvt nfin=2}
C {sym/pfet.sym} 340 -320 0 0 {name=N20 model=pmos_rvt nfin=2}
C {sym/pfet.sym} 1260 -320 0 1 {name=N21 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 1440 220 0 0 {name=N22 model=nmos_rvt nfin=2}
C {sym/pfet.sym} 1440 -320 0 0 {name=N23 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 1640 220 0 0 {name=N24 model=nmos_rvt nfin=2}
C {sym/pfet.sym} 1640 -320 0 0 {name=N25 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 1840 220 0 0 {name=N26 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 2020 220 0 1 {name=N27 model=nmos_rvt nfin=2}
C {sym/pfet.sym} 1840 -320 0 0 {name=N28 model=pmos_rvt nfin=4}
C {sym/pfet.sym} 1880 -120 0 1 {name=N29 model=pmos_rvt nfin=4}
C {sym/nfet.sym} 2360 220 0 1 {name=N30 model=nmos_rvt nfin=2}
C {sym/nfet.sym} 2180 220 0 0 {name=N31 model=nmos_rvt nfin=2}
C {sym/pfet.sym} 2360 -320 0 1 {name=N32 model=pmos_rvt nfin=4}
C {sym/pfet.sym} 2320 -120 0 0 {name=N33 model=pmos_rvt nfin=4}
C {sym/nfet.sym} 2520 220 0 0 {name=N34 model=nmos_rvt nfin=2}
C {sym/pfet.sym} 2520 -320 0 0 {name=N35 model=pmos_rvt nfin=2}
C {sym/cap.sym} -480 -105 0 0 {name=C1 value=\{cwire\}}
C {sym/cap.sym} 260 90 0 0 {name=C2 value=\{cwire\}}
C {sym/cap.sym} 980 90 0 0 {name=C3 value=\{cwire\}}
C {sym/cap.sym} 600 160 0 0 {name=C4 value=\{cwire\}}
C {sym/cap.sym} 420 -190 0 0 {name=C5 value=\{cwire\}}
C {sym/cap.sym} 1280 -190 0 0 {name=C6 value=\{cwire\}}
C {sym/cap.sym} 640 -260 0 0 {name=C7 value=\{cwire\}}
C {sym/cap.sym} 960 -260 0 0 {name=C8 value=\{cwire\}}
C {sym/cap.sym} 1500 10 0 0 {name=C9 value=\{cwire\}}
C {sym/cap.sym} 1740 130 0 0 {name=C10 value=\{cwire\}}
C {sym/cap.sym} 1940 -230 0 0 {name=C11 value=\{cwire\}}
C {sym/cap.sym} 2260 -230 0 0 {name=C12 value=\{cwire\}}
C {sym/cap.sym} 1820 50 0 0 {name=C13 value=\{cwire\}}
C {sym/cap.sym} 2380 90 0 0 {name=C14 value=\{cwire\}}
C {lab_pin.sym} -580 -230 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} -580 -40 3 0 {name=l2 lab=vss}
C {lab_pin.sym} -560 -90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -560 -180 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -440 -135 0 1 {name=l5 lab=swapb}
C {lab_pin.sym} -480 -65 3 0 {name=l6 lab=vss}
C {lab_pin.sym} -220 -250 0 0 {name=l7 lab=swapb}
C {lab_pin.sym} 0 -250 0 0 {name=l8 lab=swap}
C {lab_pin.sym} -140 -250 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 80 -250 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -220 -100 0 0 {name=l11 lab=swapb}
C {lab_pin.sym} 0 -100 0 0 {name=l12 lab=swap}
C {lab_pin.sym} -140 -100 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 80 -100 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -220 50 0 0 {name=l15 lab=swap}
C {lab_pin.sym} 0 50 0 0 {name=l16 lab=swapb}
C {lab_pin.sym} -140 50 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 80 50 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -220 200 0 0 {name=l19 lab=swap}
C {lab_pin.sym} 0 200 0 0 {name=l20 lab=swapb}
C {lab_pin.sym} -140 200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 80 200 0 1 {name=l22 lab=vdd}
C {lab_wire.sym} 180 5 3 0 {name=l23 lab=gn}
T {straight path when swap is low} -180 -195 0 0 0.2 0.2 {}
T {crossed path when swap is high} -180 105 0 0 0.2 0.2 {}
T {swap gates 8-fin slvt: in strong inversion at mid-supply, so a threshold draw barely moves the} -180 280 0 0 0.2 0.2 {}
T {resistance through which the pair's gates recover from the clock's kick, and the swap cancels the offset} -180 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -320 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 920 -320 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -140 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 920 -140 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 880 60 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1000 60 0 1 {name=l32 lab=gn}
T {tail} 830 255 0 0 0.2 0.2 {}
T {8 fins for 10 mV offset sigma, lvt for headroom at mid-supply} 250 20 0 0 0.2 0.2 {}
T {latch} 745 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -320 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 -320 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 380 -320 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 300 -320 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 1020 -320 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 -320 0 1 {name=l38 lab=clk}
C {lab_pin.sym} 1220 -320 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1300 -320 0 1 {name=l40 lab=clk}
C {lab_wire.sym} 620 -290 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 640 -220 3 0 {name=l42 lab=vss}
C {lab_wire.sym} 1020 -290 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 960 -220 3 0 {name=l44 lab=vss}
C {lab_pin.sym} 420 -150 3 0 {name=l45 lab=vss}
C {lab_wire.sym} 1080 -70 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 1280 -150 3 0 {name=l47 lab=vss}
T {precharge all four nodes to clear the last decision} 260 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -320 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1480 220 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1380 -20 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 1540 -20 0 1 {name=l51 lab=setp}
C {lab_pin.sym} 1500 50 3 0 {name=l52 lab=vss}
C {lab_pin.sym} 1680 -320 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1680 220 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=l55 lab=outn}
T {both inverters sit low after precharge, so the latch state never loads outp and outn unequally} 1340 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -320 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1840 -120 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2320 -320 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 2360 -120 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1880 220 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1980 220 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2320 220 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2220 220 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1940 -190 3 0 {name=l64 lab=vss}
C {lab_pin.sym} 2260 -190 3 0 {name=l65 lab=vss}
C {lab_pin.sym} 1740 170 3 0 {name=l66 lab=vss}
C {lab_pin.sym} 2400 -320 0 1 {name=l67 lab=setp}
C {lab_pin.sym} 2400 220 0 1 {name=l68 lab=setp}
C {lab_wire.sym} 1920 -60 0 0 {name=l69 lab=q}
C {lab_wire.sym} 2280 -20 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 1820 90 3 0 {name=l71 lab=vss}
C {lab_pin.sym} 2380 130 3 0 {name=l72 lab=vss}
T {NOR latch holds the decision through precharge} 1800 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 -320 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2560 220 0 1 {name=l74 lab=vss}
T {output buffer} 2480 320 0 0 0.2 0.2 {}
