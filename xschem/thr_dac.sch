v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -60 0 1 {name=p9 lab=vdd}
N 0 0 120 0 {lab=vdd}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=vdd}
N 0 240 120 240 {lab=vss}
N 120 240 200 240 {lab=vss}
C {lab_pin.sym} 0 240 0 0 {name=l2 lab=vss}
C {ipin.sym} -100 120 0 0 {name=p6 lab=thr5}
N -100 120 80 120 {lab=thr5}
N 80 70 80 120 {lab=thr5}
N 80 120 80 170 {lab=thr5}
C {sym/pfet.sym} 100 70 0 0 {name=Npcode5 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 170 0 0 {name=Nncode5 model=nmos_rvt nfin=2}
N 120 0 120 40 {lab=vdd}
N 120 40 120 70 {lab=vdd}
N 120 170 120 200 {lab=vss}
N 120 200 120 240 {lab=vss}
N 120 100 120 120 {lab=}
N 120 120 120 140 {lab=}
N 120 120 200 120 {lab=}
C {sym/cap.sym} 200 150 0 0 {name=Cinvcode5 value=\{cwire\}}
N 200 180 200 240 {lab=vss}
N 200 120 250 120 {lab=}
C {sym/res.sym} 280 120 3 0 {name=Rrungcode5 value=\{400k*rscale\}}
N 310 120 400 120 {lab=}
N 400 120 460 120 {lab=}
C {sym/cap.sym} 460 150 0 0 {name=Cnodecode5 value=\{cwire\}}
N 460 180 460 190 {lab=vss}
C {lab_pin.sym} 460 190 3 0 {name=l3 lab=vss}
N 400 120 400 240 {lab=}
C {sym/res.sym} 400 270 0 0 {name=Rspinecode5 value=\{200k*rscale\}}
N 400 300 400 420 {lab=}
N 460 120 550 120 {lab=}
C {sym/res.sym} 580 120 3 0 {name=Routcode value=\{300k*rscale\}}
N 610 120 800 120 {lab=avg_xn}
N 0 300 120 300 {lab=vdd}
C {lab_pin.sym} 0 300 0 0 {name=l4 lab=vdd}
N 0 540 120 540 {lab=vss}
N 120 540 200 540 {lab=vss}
C {lab_pin.sym} 0 540 0 0 {name=l5 lab=vss}
C {ipin.sym} -100 420 0 0 {name=p5 lab=thr4}
N -100 420 80 420 {lab=thr4}
N 80 370 80 420 {lab=thr4}
N 80 420 80 470 {lab=thr4}
C {sym/pfet.sym} 100 370 0 0 {name=Npcode4 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 470 0 0 {name=Nncode4 model=nmos_rvt nfin=2}
N 120 300 120 340 {lab=vdd}
N 120 340 120 370 {lab=vdd}
N 120 470 120 500 {lab=vss}
N 120 500 120 540 {lab=vss}
N 120 400 120 420 {lab=}
N 120 420 120 440 {lab=}
N 120 420 200 420 {lab=}
C {sym/cap.sym} 200 450 0 0 {name=Cinvcode4 value=\{cwire\}}
N 200 480 200 540 {lab=vss}
N 200 420 250 420 {lab=}
C {sym/res.sym} 280 420 3 0 {name=Rrungcode4 value=\{400k*rscale\}}
N 310 420 400 420 {lab=}
N 400 420 460 420 {lab=}
C {sym/cap.sym} 460 450 0 0 {name=Cnodecode4 value=\{cwire\}}
N 460 480 460 490 {lab=vss}
C {lab_pin.sym} 460 490 3 0 {name=l6 lab=vss}
N 400 420 400 540 {lab=}
C {sym/res.sym} 400 570 0 0 {name=Rspinecode4 value=\{200k*rscale\}}
N 400 600 400 720 {lab=}
N 0 600 120 600 {lab=vdd}
C {lab_pin.sym} 0 600 0 0 {name=l7 lab=vdd}
N 0 840 120 840 {lab=vss}
N 120 840 200 840 {lab=vss}
C {lab_pin.sym} 0 840 0 0 {name=l8 lab=vss}
C {ipin.sym} -100 720 0 0 {name=p4 lab=thr3}
N -100 720 80 720 {lab=thr3}
N 80 670 80 720 {lab=thr3}
N 80 720 80 770 {lab=thr3}
C {sym/pfet.sym} 100 670 0 0 {name=Npcode3 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 770 0 0 {name=Nncode3 model=nmos_rvt nfin=2}
N 120 600 120 640 {lab=vdd}
N 120 640 120 670 {lab=vdd}
N 120 770 120 800 {lab=vss}
N 120 800 120 840 {lab=vss}
N 120 700 120 720 {lab=}
N 120 720 120 740 {lab=}
N 120 720 200 720 {lab=}
C {sym/cap.sym} 200 750 0 0 {name=Cinvcode3 value=\{cwire\}}
N 200 780 200 840 {lab=vss}
N 200 720 250 720 {lab=}
C {sym/res.sym} 280 720 3 0 {name=Rrungcode3 value=\{400k*rscale\}}
N 310 720 400 720 {lab=}
N 400 720 460 720 {lab=}
C {sym/cap.sym} 460 750 0 0 {name=Cnodecode3 value=\{cwire\}}
N 460 780 460 790 {lab=vss}
C {lab_pin.sym} 460 790 3 0 {name=l9 lab=vss}
N 400 720 400 840 {lab=}
C {sym/res.sym} 400 870 0 0 {name=Rspinecode3 value=\{200k*rscale\}}
N 400 900 400 1020 {lab=}
N 0 900 120 900 {lab=vdd}
C {lab_pin.sym} 0 900 0 0 {name=l10 lab=vdd}
N 0 1140 120 1140 {lab=vss}
N 120 1140 200 1140 {lab=vss}
C {lab_pin.sym} 0 1140 0 0 {name=l11 lab=vss}
C {ipin.sym} -100 1020 0 0 {name=p3 lab=thr2}
N -100 1020 80 1020 {lab=thr2}
N 80 970 80 1020 {lab=thr2}
N 80 1020 80 1070 {lab=thr2}
C {sym/pfet.sym} 100 970 0 0 {name=Npcode2 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 1070 0 0 {name=Nncode2 model=nmos_rvt nfin=2}
N 120 900 120 940 {lab=vdd}
N 120 940 120 970 {lab=vdd}
N 120 1070 120 1100 {lab=vss}
N 120 1100 120 1140 {lab=vss}
N 120 1000 120 1020 {lab=}
N 120 1020 120 1040 {lab=}
N 120 1020 200 1020 {lab=}
C {sym/cap.sym} 200 1050 0 0 {name=Cinvcode2 value=\{cwire\}}
N 200 1080 200 1140 {lab=vss}
N 200 1020 250 1020 {lab=}
C {sym/res.sym} 280 1020 3 0 {name=Rrungcode2 value=\{400k*rscale\}}
N 310 1020 400 1020 {lab=}
N 400 1020 460 1020 {lab=}
C {sym/cap.sym} 460 1050 0 0 {name=Cnodecode2 value=\{cwire\}}
N 460 1080 460 1090 {lab=vss}
C {lab_pin.sym} 460 1090 3 0 {name=l12 lab=vss}
N 400 1020 400 1140 {lab=}
C {sym/res.sym} 400 1170 0 0 {name=Rspinecode2 value=\{200k*rscale\}}
N 400 1200 400 1320 {lab=}
N 0 1200 120 1200 {lab=vdd}
C {lab_pin.sym} 0 1200 0 0 {name=l13 lab=vdd}
N 0 1440 120 1440 {lab=vss}
N 120 1440 200 1440 {lab=vss}
C {lab_pin.sym} 0 1440 0 0 {name=l14 lab=vss}
C {ipin.sym} -100 1320 0 0 {name=p2 lab=thr1}
N -100 1320 80 1320 {lab=thr1}
N 80 1270 80 1320 {lab=thr1}
N 80 1320 80 1370 {lab=thr1}
C {sym/pfet.sym} 100 1270 0 0 {name=Npcode1 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 1370 0 0 {name=Nncode1 model=nmos_rvt nfin=2}
N 120 1200 120 1240 {lab=vdd}
N 120 1240 120 1270 {lab=vdd}
N 120 1370 120 1400 {lab=vss}
N 120 1400 120 1440 {lab=vss}
N 120 1300 120 1320 {lab=}
N 120 1320 120 1340 {lab=}
N 120 1320 200 1320 {lab=}
C {sym/cap.sym} 200 1350 0 0 {name=Cinvcode1 value=\{cwire\}}
N 200 1380 200 1440 {lab=vss}
N 200 1320 250 1320 {lab=}
C {sym/res.sym} 280 1320 3 0 {name=Rrungcode1 value=\{400k*rscale\}}
N 310 1320 400 1320 {lab=}
N 400 1320 460 1320 {lab=}
C {sym/cap.sym} 460 1350 0 0 {name=Cnodecode1 value=\{cwire\}}
N 460 1380 460 1390 {lab=vss}
C {lab_pin.sym} 460 1390 3 0 {name=l15 lab=vss}
N 400 1320 400 1440 {lab=}
C {sym/res.sym} 400 1470 0 0 {name=Rspinecode1 value=\{200k*rscale\}}
N 400 1500 400 1620 {lab=}
N 0 1500 120 1500 {lab=vdd}
C {lab_pin.sym} 0 1500 0 0 {name=l16 lab=vdd}
N 0 1740 120 1740 {lab=vss}
N 120 1740 200 1740 {lab=vss}
C {lab_pin.sym} 0 1740 0 0 {name=l17 lab=vss}
C {ipin.sym} -100 1620 0 0 {name=p1 lab=thr0}
N -100 1620 80 1620 {lab=thr0}
N 80 1570 80 1620 {lab=thr0}
N 80 1620 80 1670 {lab=thr0}
C {sym/pfet.sym} 100 1570 0 0 {name=Npcode0 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 1670 0 0 {name=Nncode0 model=nmos_rvt nfin=2}
N 120 1500 120 1540 {lab=vdd}
N 120 1540 120 1570 {lab=vdd}
N 120 1670 120 1700 {lab=vss}
N 120 1700 120 1740 {lab=vss}
N 120 1600 120 1620 {lab=}
N 120 1620 120 1640 {lab=}
N 120 1620 200 1620 {lab=}
C {sym/cap.sym} 200 1650 0 0 {name=Cinvcode0 value=\{cwire\}}
N 200 1680 200 1740 {lab=vss}
N 200 1620 250 1620 {lab=}
C {sym/res.sym} 280 1620 3 0 {name=Rrungcode0 value=\{400k*rscale\}}
N 310 1620 400 1620 {lab=}
N 400 1620 460 1620 {lab=}
C {sym/cap.sym} 460 1650 0 0 {name=Cnodecode0 value=\{cwire\}}
N 460 1680 460 1690 {lab=vss}
C {lab_pin.sym} 460 1690 3 0 {name=l18 lab=vss}
N 400 1620 400 1740 {lab=}
C {sym/res.sym} 400 1770 0 0 {name=Rtermcode value=\{400k*rscale\}}
N 400 1800 400 1820 {lab=vss}
C {lab_pin.sym} 400 1820 3 0 {name=l19 lab=vss}
C {opin.sym} 800 120 0 0 {name=p7 lab=avg_xn}
N 0 1980 120 1980 {lab=vdd}
C {lab_pin.sym} 0 1980 0 0 {name=l20 lab=vdd}
N 0 2220 120 2220 {lab=vss}
N 120 2220 200 2220 {lab=vss}
C {lab_pin.sym} 0 2220 0 0 {name=l21 lab=vss}
N 40 2100 80 2100 {lab=vdd}
C {lab_pin.sym} 40 2100 0 0 {name=l22 lab=vdd}
N 80 2050 80 2100 {lab=vdd}
N 80 2100 80 2150 {lab=vdd}
C {sym/pfet.sym} 100 2050 0 0 {name=Npref5 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 2150 0 0 {name=Nnref5 model=nmos_rvt nfin=2}
N 120 1980 120 2020 {lab=vdd}
N 120 2020 120 2050 {lab=vdd}
N 120 2150 120 2180 {lab=vss}
N 120 2180 120 2220 {lab=vss}
N 120 2080 120 2100 {lab=}
N 120 2100 120 2120 {lab=}
N 120 2100 200 2100 {lab=}
C {sym/cap.sym} 200 2130 0 0 {name=Cinvref5 value=\{cwire\}}
N 200 2160 200 2220 {lab=vss}
N 200 2100 250 2100 {lab=}
C {sym/res.sym} 280 2100 3 0 {name=Rrungref5 value=\{400k*rscale\}}
N 310 2100 400 2100 {lab=}
N 400 2100 460 2100 {lab=}
C {sym/cap.sym} 460 2130 0 0 {name=Cnoderef5 value=\{cwire\}}
N 460 2160 460 2170 {lab=vss}
C {lab_pin.sym} 460 2170 3 0 {name=l23 lab=vss}
N 400 2100 400 2220 {lab=}
C {sym/res.sym} 400 2250 0 0 {name=Rspineref5 value=\{200k*rscale\}}
N 400 2280 400 2400 {lab=}
N 460 2100 550 2100 {lab=}
C {sym/res.sym} 580 2100 3 0 {name=Routref value=\{300k*rscale\}}
N 610 2100 800 2100 {lab=avg_x}
N 0 2280 120 2280 {lab=vdd}
C {lab_pin.sym} 0 2280 0 0 {name=l24 lab=vdd}
N 0 2520 120 2520 {lab=vss}
N 120 2520 200 2520 {lab=vss}
C {lab_pin.sym} 0 2520 0 0 {name=l25 lab=vss}
N 40 2400 80 2400 {lab=vss}
C {lab_pin.sym} 40 2400 0 0 {name=l26 lab=vss}
N 80 2350 80 2400 {lab=vss}
N 80 2400 80 2450 {lab=vss}
C {sym/pfet.sym} 100 2350 0 0 {name=Npref4 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 2450 0 0 {name=Nnref4 model=nmos_rvt nfin=2}
N 120 2280 120 2320 {lab=vdd}
N 120 2320 120 2350 {lab=vdd}
N 120 2450 120 2480 {lab=vss}
N 120 2480 120 2520 {lab=vss}
N 120 2380 120 2400 {lab=}
N 120 2400 120 2420 {lab=}
N 120 2400 200 2400 {lab=}
C {sym/cap.sym} 200 2430 0 0 {name=Cinvref4 value=\{cwire\}}
N 200 2460 200 2520 {lab=vss}
N 200 2400 250 2400 {lab=}
C {sym/res.sym} 280 2400 3 0 {name=Rrungref4 value=\{400k*rscale\}}
N 310 2400 400 2400 {lab=}
N 400 2400 460 2400 {lab=}
C {sym/cap.sym} 460 2430 0 0 {name=Cnoderef4 value=\{cwire\}}
N 460 2460 460 2470 {lab=vss}
C {lab_pin.sym} 460 2470 3 0 {name=l27 lab=vss}
N 400 2400 400 2520 {lab=}
C {sym/res.sym} 400 2550 0 0 {name=Rspineref4 value=\{200k*rscale\}}
N 400 2580 400 2700 {lab=}
N 0 2580 120 2580 {lab=vdd}
C {lab_pin.sym} 0 2580 0 0 {name=l28 lab=vdd}
N 0 2820 120 2820 {lab=vss}
N 120 2820 200 2820 {lab=vss}
C {lab_pin.sym} 0 2820 0 0 {name=l29 lab=vss}
N 40 2700 80 2700 {lab=vss}
C {lab_pin.sym} 40 2700 0 0 {name=l30 lab=vss}
N 80 2650 80 2700 {lab=vss}
N 80 2700 80 2750 {lab=vss}
C {sym/pfet.sym} 100 2650 0 0 {name=Npref3 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 2750 0 0 {name=Nnref3 model=nmos_rvt nfin=2}
N 120 2580 120 2620 {lab=vdd}
N 120 2620 120 2650 {lab=vdd}
N 120 2750 120 2780 {lab=vss}
N 120 2780 120 2820 {lab=vss}
N 120 2680 120 2700 {lab=}
N 120 2700 120 2720 {lab=}
N 120 2700 200 2700 {lab=}
C {sym/cap.sym} 200 2730 0 0 {name=Cinvref3 value=\{cwire\}}
N 200 2760 200 2820 {lab=vss}
N 200 2700 250 2700 {lab=}
C {sym/res.sym} 280 2700 3 0 {name=Rrungref3 value=\{400k*rscale\}}
N 310 2700 400 2700 {lab=}
N 400 2700 460 2700 {lab=}
C {sym/cap.sym} 460 2730 0 0 {name=Cnoderef3 value=\{cwire\}}
N 460 2760 460 2770 {lab=vss}
C {lab_pin.sym} 460 2770 3 0 {name=l31 lab=vss}
N 400 2700 400 2820 {lab=}
C {sym/res.sym} 400 2850 0 0 {name=Rspineref3 value=\{200k*rscale\}}
N 400 2880 400 3000 {lab=}
N 0 2880 120 2880 {lab=vdd}
C {lab_pin.sym} 0 2880 0 0 {name=l32 lab=vdd}
N 0 3120 120 3120 {lab=vss}
N 120 3120 200 3120 {lab=vss}
C {lab_pin.sym} 0 3120 0 0 {name=l33 lab=vss}
N 40 3000 80 3000 {lab=vss}
C {lab_pin.sym} 40 3000 0 0 {name=l34 lab=vss}
N 80 2950 80 3000 {lab=vss}
N 80 3000 80 3050 {lab=vss}
C {sym/pfet.sym} 100 2950 0 0 {name=Npref2 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 3050 0 0 {name=Nnref2 model=nmos_rvt nfin=2}
N 120 2880 120 2920 {lab=vdd}
N 120 2920 120 2950 {lab=vdd}
N 120 3050 120 3080 {lab=vss}
N 120 3080 120 3120 {lab=vss}
N 120 2980 120 3000 {lab=}
N 120 3000 120 3020 {lab=}
N 120 3000 200 3000 {lab=}
C {sym/cap.sym} 200 3030 0 0 {name=Cinvref2 value=\{cwire\}}
N 200 3060 200 3120 {lab=vss}
N 200 3000 250 3000 {lab=}
C {sym/res.sym} 280 3000 3 0 {name=Rrungref2 value=\{400k*rscale\}}
N 310 3000 400 3000 {lab=}
N 400 3000 460 3000 {lab=}
C {sym/cap.sym} 460 3030 0 0 {name=Cnoderef2 value=\{cwire\}}
N 460 3060 460 3070 {lab=vss}
C {lab_pin.sym} 460 3070 3 0 {name=l35 lab=vss}
N 400 3000 400 3120 {lab=}
C {sym/res.sym} 400 3150 0 0 {name=Rspineref2 value=\{200k*rscale\}}
N 400 3180 400 3300 {lab=}
N 0 3180 120 3180 {lab=vdd}
C {lab_pin.sym} 0 3180 0 0 {name=l36 lab=vdd}
N 0 3420 120 3420 {lab=vss}
N 120 3420 200 3420 {lab=vss}
C {lab_pin.sym} 0 3420 0 0 {name=l37 lab=vss}
N 40 3300 80 3300 {lab=vss}
C {lab_pin.sym} 40 3300 0 0 {name=l38 lab=vss}
N 80 3250 80 3300 {lab=vss}
N 80 3300 80 3350 {lab=vss}
C {sym/pfet.sym} 100 3250 0 0 {name=Npref1 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 3350 0 0 {name=Nnref1 model=nmos_rvt nfin=2}
N 120 3180 120 3220 {lab=vdd}
N 120 3220 120 3250 {lab=vdd}
N 120 3350 120 3380 {lab=vss}
N 120 3380 120 3420 {lab=vss}
N 120 3280 120 3300 {lab=}
N 120 3300 120 3320 {lab=}
N 120 3300 200 3300 {lab=}
C {sym/cap.sym} 200 3330 0 0 {name=Cinvref1 value=\{cwire\}}
N 200 3360 200 3420 {lab=vss}
N 200 3300 250 3300 {lab=}
C {sym/res.sym} 280 3300 3 0 {name=Rrungref1 value=\{400k*rscale\}}
N 310 3300 400 3300 {lab=}
N 400 3300 460 3300 {lab=}
C {sym/cap.sym} 460 3330 0 0 {name=Cnoderef1 value=\{cwire\}}
N 460 3360 460 3370 {lab=vss}
C {lab_pin.sym} 460 3370 3 0 {name=l39 lab=vss}
N 400 3300 400 3420 {lab=}
C {sym/res.sym} 400 3450 0 0 {name=Rspineref1 value=\{200k*rscale\}}
N 400 3480 400 3600 {lab=}
N 0 3480 120 3480 {lab=vdd}
C {lab_pin.sym} 0 3480 0 0 {name=l40 lab=vdd}
N 0 3720 120 3720 {lab=vss}
N 120 3720 200 3720 {lab=vss}
C {lab_pin.sym} 0 3720 0 0 {name=l41 lab=vss}
N 40 3600 80 3600 {lab=vss}
C {lab_pin.sym} 40 3600 0 0 {name=l42 lab=vss}
N 80 3550 80 3600 {lab=vss}
N 80 3600 80 3650 {lab=vss}
C {sym/pfet.sym} 100 3550 0 0 {name=Npref0 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 3650 0 0 {name=Nnref0 model=nmos_rvt nfin=2}
N 120 3480 120 3520 {lab=vdd}
N 120 3520 120 3550 {lab=vdd}
N 120 3650 120 3680 {lab=vss}
N 120 3680 120 3720 {lab=vss}
N 120 3580 120 3600 {lab=}
N 120 3600 120 3620 {lab=}
N 120 3600 200 3600 {lab=}
C {sym/cap.sym} 200 3630 0 0 {name=Cinvref0 value=\{cwire\}}
N 200 3660 200 3720 {lab=vss}
N 200 3600 250 3600 {lab=}
C {sym/res.sym} 280 3600 3 0 {name=Rrungref0 value=\{400k*rscale\}}
N 310 3600 400 3600 {lab=}
N 400 3600 460 3600 {lab=}
C {sym/cap.sym} 460 3630 0 0 {name=Cnoderef0 value=\{cwire\}}
N 460 3660 460 3670 {lab=vss}
C {lab_pin.sym} 460 3670 3 0 {name=l43 lab=vss}
N 400 3600 400 3720 {lab=}
C {sym/res.sym} 400 3750 0 0 {name=Rtermref value=\{400k*rscale\}}
N 400 3780 400 3800 {lab=vss}
C {lab_pin.sym} 400 3800 3 0 {name=l44 lab=vss}
C {opin.sym} 800 2100 0 0 {name=p8 lab=avg_x}
C {iopin.sym} -100 3840 0 1 {name=p10 lab=vss}
T {Np, Nn: 2 fins each, about 4 and 3 kOhm on, 1 % of a rung.
Their difference is the ladder's main error, about a sixth
of a code short at the carry into thr5} 180 -150 0 0 0.2 0.2 {}
T {R-2R ladder, 200k and 400k: vdd*(63 - code)/64 behind 200k,
about 2 uA from the supply at 0.7 V} 500 220 0 0 0.2 0.2 {}
T {Rout 300k: 500k with the ladder against the detector's 50k
moves its output by 1/11 of the ladder's step, about 1 mV a code
at 0.7 V, so that the reach of 31 codes covers twice the largest
comparator offset of the seeds, and takes 9 % of the detector's gain} 520 20 0 0 0.2 0.2 {}
T {the same ladder with its inputs tied at code 32 sits on avg_x,
so code 32 shifts nothing at every corner and supply} 180 1830 0 0 0.2 0.2 {}
