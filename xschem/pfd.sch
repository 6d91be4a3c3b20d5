v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arm latch, set while the clock is low, LVT for a short reset} 150 -150 0 0 0.2 0.2 {}
T {edge set, held off while rstb is low} 1070 -150 0 0 0.2 0.2 {}
T {output latch} 1670 -150 0 0 0.2 0.2 {}
T {UP drivers pull down hard and up weakly, so the PMOS steering pair in the pump makes before it breaks} 2600 -150 0 0 0.2 0.2 {}
T {always-on pass gate, upb falls ahead of the weak rise of up} 2740 420 0 0 0.2 0.2 {}
T {reset when both outputs are high, 4 fins for a fanout of 12 gates} 1250 610 0 0 0.2 0.2 {}
T {arm latch, set while the clock is low, LVT for a short reset} 150 1350 0 0 0.2 0.2 {}
T {edge set, held off while rstb is low} 1070 1350 0 0 0.2 0.2 {}
T {output latch} 1670 1350 0 0 0.2 0.2 {}
T {DOWN drivers pull up hard and down weakly, so the NMOS steering pair makes before it breaks} 2600 1350 0 0 0.2 0.2 {}
T {always-on pass gate, dnb rises ahead of the weak fall of dn} 2740 1920 0 0 0.2 0.2 {}
N 60 -80 3240 -80 {lab=vdd}
N 60 500 3240 500 {lab=vss}
N 220 0 250 0 {lab=vdd}
N 250 -80 250 0 {lab=vdd}
N 220 -80 220 -30 {lab=vdd}
N 220 30 220 60 {lab=up_arm}
N 350 0 380 0 {lab=vdd}
N 350 -80 350 0 {lab=vdd}
N 420 0 450 0 {lab=up_armb}
N 380 -80 380 -30 {lab=vdd}
N 380 30 380 60 {lab=up_arm}
N 220 60 300 60 {lab=up_arm}
N 300 60 380 60 {lab=up_arm}
N 300 140 330 140 {lab=vss}
N 150 0 180 0 {lab=ref}
N 150 0 150 60 {lab=ref}
N 150 60 150 140 {lab=ref}
N 150 140 260 140 {lab=ref}
N 300 60 300 110 {lab=up_arm}
N 340 280 370 280 {lab=up_armb}
N 270 280 300 280 {lab=vss}
N 270 280 270 500 {lab=vss}
N 300 310 300 500 {lab=vss}
N 300 170 300 180 {lab=#net1}
N 300 180 300 250 {lab=#net1}
N 300 180 400 180 {lab=#net1}
N 380 60 460 60 {lab=up_arm}
N 620 0 650 0 {lab=vdd}
N 650 -80 650 0 {lab=vdd}
N 620 -80 620 -30 {lab=vdd}
N 620 30 620 60 {lab=up_armb}
N 750 0 780 0 {lab=vdd}
N 750 -80 750 0 {lab=vdd}
N 820 0 850 0 {lab=rstb}
N 780 -80 780 -30 {lab=vdd}
N 780 30 780 60 {lab=up_armb}
N 620 60 700 60 {lab=up_armb}
N 700 60 780 60 {lab=up_armb}
N 700 140 730 140 {lab=vss}
N 550 0 580 0 {lab=up_arm}
N 550 0 550 60 {lab=up_arm}
N 550 60 550 140 {lab=up_arm}
N 550 140 660 140 {lab=up_arm}
N 700 60 700 110 {lab=up_armb}
N 740 280 770 280 {lab=rstb}
N 670 280 700 280 {lab=vss}
N 670 280 670 500 {lab=vss}
N 700 310 700 500 {lab=vss}
N 700 170 700 180 {lab=#net2}
N 700 180 700 250 {lab=#net2}
N 700 180 800 180 {lab=#net2}
N 780 60 860 60 {lab=up_armb}
N 1140 0 1170 0 {lab=vdd}
N 1170 -80 1170 0 {lab=vdd}
N 1140 -80 1140 -30 {lab=vdd}
N 1140 30 1140 60 {lab=up_setb}
N 1340 0 1370 0 {lab=vdd}
N 1370 -80 1370 0 {lab=vdd}
N 1270 0 1300 0 {lab=rstb}
N 1340 -80 1340 -30 {lab=vdd}
N 1340 30 1340 60 {lab=up_setb}
N 1470 0 1500 0 {lab=vdd}
N 1470 -80 1470 0 {lab=vdd}
N 1540 0 1570 0 {lab=up_arm}
N 1500 -80 1500 -30 {lab=vdd}
N 1500 30 1500 60 {lab=up_setb}
N 1140 60 1220 60 {lab=up_setb}
N 1220 60 1340 60 {lab=up_setb}
N 1340 60 1500 60 {lab=up_setb}
N 1220 140 1250 140 {lab=vss}
N 1070 0 1100 0 {lab=ref}
N 1070 0 1070 60 {lab=ref}
N 1070 60 1070 140 {lab=ref}
N 1070 140 1180 140 {lab=ref}
N 1220 60 1220 110 {lab=up_setb}
N 1220 280 1250 280 {lab=vss}
N 1150 280 1180 280 {lab=rstb}
N 1220 170 1220 180 {lab=#net3}
N 1220 180 1220 250 {lab=#net3}
N 1220 180 1320 180 {lab=#net3}
N 1260 420 1290 420 {lab=up_arm}
N 1190 420 1220 420 {lab=vss}
N 1190 420 1190 500 {lab=vss}
N 1220 450 1220 500 {lab=vss}
N 1220 310 1220 320 {lab=#net4}
N 1220 320 1220 390 {lab=#net4}
N 1220 320 1320 320 {lab=#net4}
N 1500 60 1580 60 {lab=up_setb}
N 1740 0 1770 0 {lab=vdd}
N 1770 -80 1770 0 {lab=vdd}
N 1740 -80 1740 -30 {lab=vdd}
N 1740 30 1740 60 {lab=up_q}
N 1870 0 1900 0 {lab=vdd}
N 1870 -80 1870 0 {lab=vdd}
N 1940 0 1970 0 {lab=up_qb}
N 1900 -80 1900 -30 {lab=vdd}
N 1900 30 1900 60 {lab=up_q}
N 1740 60 1820 60 {lab=up_q}
N 1820 60 1900 60 {lab=up_q}
N 1820 140 1850 140 {lab=vss}
N 1670 0 1700 0 {lab=up_setb}
N 1670 0 1670 60 {lab=up_setb}
N 1670 60 1670 140 {lab=up_setb}
N 1670 140 1780 140 {lab=up_setb}
N 1820 60 1820 110 {lab=up_q}
N 1860 280 1890 280 {lab=up_qb}
N 1790 280 1820 280 {lab=vss}
N 1790 280 1790 500 {lab=vss}
N 1820 310 1820 500 {lab=vss}
N 1820 170 1820 180 {lab=#net5}
N 1820 180 1820 250 {lab=#net5}
N 1820 180 1920 180 {lab=#net5}
N 1900 60 1980 60 {lab=up_q}
N 2140 0 2170 0 {lab=vdd}
N 2170 -80 2170 0 {lab=vdd}
N 2140 -80 2140 -30 {lab=vdd}
N 2140 30 2140 60 {lab=up_qb}
N 2270 0 2300 0 {lab=vdd}
N 2270 -80 2270 0 {lab=vdd}
N 2340 0 2370 0 {lab=rstb}
N 2300 -80 2300 -30 {lab=vdd}
N 2300 30 2300 60 {lab=up_qb}
N 2140 60 2220 60 {lab=up_qb}
N 2220 60 2300 60 {lab=up_qb}
N 2220 140 2250 140 {lab=vss}
N 2070 0 2100 0 {lab=up_q}
N 2070 0 2070 60 {lab=up_q}
N 2070 60 2070 140 {lab=up_q}
N 2070 140 2180 140 {lab=up_q}
N 2220 60 2220 110 {lab=up_qb}
N 2260 280 2290 280 {lab=rstb}
N 2190 280 2220 280 {lab=vss}
N 2190 280 2190 500 {lab=vss}
N 2220 310 2220 500 {lab=vss}
N 2220 170 2220 180 {lab=#net6}
N 2220 180 2220 250 {lab=#net6}
N 2220 180 2320 180 {lab=#net6}
N 2300 60 2380 60 {lab=up_qb}
N 460 60 550 60 {lab=up_arm}
N 860 60 900 60 {lab=up_armb}
N 1040 60 1070 60 {lab=ref}
N 1580 60 1670 60 {lab=up_setb}
N 1980 60 2070 60 {lab=up_q}
N 2380 60 2460 60 {lab=up_qb}
N 2700 -80 2700 -30 {lab=vdd}
N 2700 0 2730 0 {lab=vdd}
N 2730 -80 2730 0 {lab=vdd}
N 2700 170 2700 500 {lab=vss}
N 2700 140 2730 140 {lab=vss}
N 2730 140 2730 500 {lab=vss}
N 2630 0 2660 0 {lab=up_q}
N 2630 0 2630 60 {lab=up_q}
N 2630 60 2630 140 {lab=up_q}
N 2630 140 2660 140 {lab=up_q}
N 2700 30 2700 60 {lab=up_n}
N 2700 60 2700 110 {lab=up_n}
N 2600 60 2630 60 {lab=up_q}
N 3100 -80 3100 -30 {lab=vdd}
N 3100 0 3130 0 {lab=vdd}
N 3130 -80 3130 0 {lab=vdd}
N 3100 170 3100 190 {lab=vss}
N 3100 140 3130 140 {lab=vss}
N 3030 0 3060 0 {lab=up_n}
N 3030 0 3030 60 {lab=up_n}
N 3030 60 3030 140 {lab=up_n}
N 3030 140 3060 140 {lab=up_n}
N 3100 30 3100 60 {lab=up}
N 3100 60 3100 110 {lab=up}
N 2790 300 2820 300 {lab=vdd}
N 3020 300 3050 300 {lab=vdd}
N 2860 300 2980 300 {lab=vss}
N 2860 250 2860 270 {lab=up_n}
N 2860 250 2940 250 {lab=up_n}
N 2940 250 3020 250 {lab=up_n}
N 3020 250 3020 270 {lab=up_n}
N 2860 330 2860 350 {lab=upb}
N 2860 350 3020 350 {lab=upb}
N 3020 330 3020 350 {lab=upb}
N 2700 60 2780 60 {lab=up_n}
N 2780 60 2940 60 {lab=up_n}
N 2940 60 3030 60 {lab=up_n}
N 2940 60 2940 250 {lab=up_n}
N 3100 60 3200 60 {lab=up}
N 3200 60 3440 60 {lab=up}
N 3020 350 3160 350 {lab=upb}
N 3160 350 3440 350 {lab=upb}
N 0 -80 60 -80 {lab=vdd}
N 0 500 60 500 {lab=vss}
N 0 60 150 60 {lab=ref}
N 1250 680 1750 680 {lab=vdd}
N 1250 1120 1750 1120 {lab=vss}
N 1420 760 1450 760 {lab=vdd}
N 1450 680 1450 760 {lab=vdd}
N 1420 680 1420 730 {lab=vdd}
N 1420 790 1420 820 {lab=rstb}
N 1550 760 1580 760 {lab=vdd}
N 1550 680 1550 760 {lab=vdd}
N 1620 760 1650 760 {lab=dn_q}
N 1580 680 1580 730 {lab=vdd}
N 1580 790 1580 820 {lab=rstb}
N 1420 820 1500 820 {lab=rstb}
N 1500 820 1580 820 {lab=rstb}
N 1500 900 1530 900 {lab=vss}
N 1350 760 1380 760 {lab=up_q}
N 1350 760 1350 820 {lab=up_q}
N 1350 820 1350 900 {lab=up_q}
N 1350 900 1460 900 {lab=up_q}
N 1500 820 1500 870 {lab=rstb}
N 1540 1040 1570 1040 {lab=dn_q}
N 1470 1040 1500 1040 {lab=vss}
N 1470 1040 1470 1120 {lab=vss}
N 1500 1070 1500 1120 {lab=vss}
N 1500 930 1500 940 {lab=#net7}
N 1500 940 1500 1010 {lab=#net7}
N 1500 940 1600 940 {lab=#net7}
N 1580 820 1660 820 {lab=rstb}
N 1320 820 1350 820 {lab=up_q}
N 1660 820 1740 820 {lab=rstb}
N 60 1420 3240 1420 {lab=vdd}
N 60 2000 3240 2000 {lab=vss}
N 220 1500 250 1500 {lab=vdd}
N 250 1420 250 1500 {lab=vdd}
N 220 1420 220 1470 {lab=vdd}
N 220 1530 220 1560 {lab=dn_arm}
N 350 1500 380 1500 {lab=vdd}
N 350 1420 350 1500 {lab=vdd}
N 420 1500 450 1500 {lab=dn_armb}
N 380 1420 380 1470 {lab=vdd}
N 380 1530 380 1560 {lab=dn_arm}
N 220 1560 300 1560 {lab=dn_arm}
N 300 1560 380 1560 {lab=dn_arm}
N 300 1640 330 1640 {lab=vss}
N 150 1500 180 1500 {lab=fb}
N 150 1500 150 1560 {lab=fb}
N 150 1560 150 1640 {lab=fb}
N 150 1640 260 1640 {lab=fb}
N 300 1560 300 1610 {lab=dn_arm}
N 340 1780 370 1780 {lab=dn_armb}
N 270 1780 300 1780 {lab=vss}
N 270 1780 270 2000 {lab=vss}
N 300 1810 300 2000 {lab=vss}
N 300 1670 300 1680 {lab=#net8}
N 300 1680 300 1750 {lab=#net8}
N 300 1680 400 1680 {lab=#net8}
N 380 1560 460 1560 {lab=dn_arm}
N 620 1500 650 1500 {lab=vdd}
N 650 1420 650 1500 {lab=vdd}
N 620 1420 620 1470 {lab=vdd}
N 620 1530 620 1560 {lab=dn_armb}
N 750 1500 780 1500 {lab=vdd}
N 750 1420 750 1500 {lab=vdd}
N 820 1500 850 1500 {lab=rstb}
N 780 1420 780 1470 {lab=vdd}
N 780 1530 780 1560 {lab=dn_armb}
N 620 1560 700 1560 {lab=dn_armb}
N 700 1560 780 1560 {lab=dn_armb}
N 700 1640 730 1640 {lab=vss}
N 550 1500 580 1500 {lab=dn_arm}
N 550 1500 550 1560 {lab=dn_arm}
N 550 1560 550 1640 {lab=dn_arm}
N 550 1640 660 1640 {lab=dn_arm}
N 700 1560 700 1610 {lab=dn_armb}
N 740 1780 770 1780 {lab=rstb}
N 670 1780 700 1780 {lab=vss}
N 670 1780 670 2000 {lab=vss}
N 700 1810 700 2000 {lab=vss}
N 700 1670 700 1680 {lab=#net9}
N 700 1680 700 1750 {lab=#net9}
N 700 1680 800 1680 {lab=#net9}
N 780 1560 860 1560 {lab=dn_armb}
N 1140 1500 1170 1500 {lab=vdd}
N 1170 1420 1170 1500 {lab=vdd}
N 1140 1420 1140 1470 {lab=vdd}
N 1140 1530 1140 1560 {lab=dn_setb}
N 1340 1500 1370 1500 {lab=vdd}
N 1370 1420 1370 1500 {lab=vdd}
N 1270 1500 1300 1500 {lab=rstb}
N 1340 1420 1340 1470 {lab=vdd}
N 1340 1530 1340 1560 {lab=dn_setb}
N 1470 1500 1500 1500 {lab=vdd}
N 1470 1420 1470 1500 {lab=vdd}
N 1540 1500 1570 1500 {lab=dn_arm}
N 1500 1420 1500 1470 {lab=vdd}
N 1500 1530 1500 1560 {lab=dn_setb}
N 1140 1560 1220 1560 {lab=dn_setb}
N 1220 1560 1340 1560 {lab=dn_setb}
N 1340 1560 1500 1560 {lab=dn_setb}
N 1220 1640 1250 1640 {lab=vss}
N 1070 1500 1100 1500 {lab=fb}
N 1070 1500 1070 1560 {lab=fb}
N 1070 1560 1070 1640 {lab=fb}
N 1070 1640 1180 1640 {lab=fb}
N 1220 1560 1220 1610 {lab=dn_setb}
N 1220 1780 1250 1780 {lab=vss}
N 1150 1780 1180 1780 {lab=rstb}
N 1220 1670 1220 1680 {lab=#net10}
N 1220 1680 1220 1750 {lab=#net10}
N 1220 1680 1320 1680 {lab=#net10}
N 1260 1920 1290 1920 {lab=dn_arm}
N 1190 1920 1220 1920 {lab=vss}
N 1190 1920 1190 2000 {lab=vss}
N 1220 1950 1220 2000 {lab=vss}
N 1220 1810 1220 1820 {lab=#net11}
N 1220 1820 1220 1890 {lab=#net11}
N 1220 1820 1320 1820 {lab=#net11}
N 1500 1560 1580 1560 {lab=dn_setb}
N 1740 1500 1770 1500 {lab=vdd}
N 1770 1420 1770 1500 {lab=vdd}
N 1740 1420 1740 1470 {lab=vdd}
N 1740 1530 1740 1560 {lab=dn_q}
N 1870 1500 1900 1500 {lab=vdd}
N 1870 1420 1870 1500 {lab=vdd}
N 1940 1500 1970 1500 {lab=dn_qb}
N 1900 1420 1900 1470 {lab=vdd}
N 1900 1530 1900 1560 {lab=dn_q}
N 1740 1560 1820 1560 {lab=dn_q}
N 1820 1560 1900 1560 {lab=dn_q}
N 1820 1640 1850 1640 {lab=vss}
N 1670 1500 1700 1500 {lab=dn_setb}
N 1670 1500 1670 1560 {lab=dn_setb}
N 1670 1560 1670 1640 {lab=dn_setb}
N 1670 1640 1780 1640 {lab=dn_setb}
N 1820 1560 1820 1610 {lab=dn_q}
N 1860 1780 1890 1780 {lab=dn_qb}
N 1790 1780 1820 1780 {lab=vss}
N 1790 1780 1790 2000 {lab=vss}
N 1820 1810 1820 2000 {lab=vss}
N 1820 1670 1820 1680 {lab=#net12}
N 1820 1680 1820 1750 {lab=#net12}
N 1820 1680 1920 1680 {lab=#net12}
N 1900 1560 1980 1560 {lab=dn_q}
N 2140 1500 2170 1500 {lab=vdd}
N 2170 1420 2170 1500 {lab=vdd}
N 2140 1420 2140 1470 {lab=vdd}
N 2140 1530 2140 1560 {lab=dn_qb}
N 2270 1500 2300 1500 {lab=vdd}
N 2270 1420 2270 1500 {lab=vdd}
N 2340 1500 2370 1500 {lab=rstb}
N 2300 1420 2300 1470 {lab=vdd}
N 2300 1530 2300 1560 {lab=dn_qb}
N 2140 1560 2220 1560 {lab=dn_qb}
N 2220 1560 2300 1560 {lab=dn_qb}
N 2220 1640 2250 1640 {lab=vss}
N 2070 1500 2100 1500 {lab=dn_q}
N 2070 1500 2070 1560 {lab=dn_q}
N 2070 1560 2070 1640 {lab=dn_q}
N 2070 1640 2180 1640 {lab=dn_q}
N 2220 1560 2220 1610 {lab=dn_qb}
N 2260 1780 2290 1780 {lab=rstb}
N 2190 1780 2220 1780 {lab=vss}
N 2190 1780 2190 2000 {lab=vss}
N 2220 1810 2220 2000 {lab=vss}
N 2220 1670 2220 1680 {lab=#net13}
N 2220 1680 2220 1750 {lab=#net13}
N 2220 1680 2320 1680 {lab=#net13}
N 2300 1560 2380 1560 {lab=dn_qb}
N 460 1560 550 1560 {lab=dn_arm}
N 860 1560 900 1560 {lab=dn_armb}
N 1040 1560 1070 1560 {lab=fb}
N 1580 1560 1670 1560 {lab=dn_setb}
N 1980 1560 2070 1560 {lab=dn_q}
N 2380 1560 2460 1560 {lab=dn_qb}
N 2700 1420 2700 1470 {lab=vdd}
N 2700 1500 2730 1500 {lab=vdd}
N 2730 1420 2730 1500 {lab=vdd}
N 2700 1670 2700 2000 {lab=vss}
N 2700 1640 2730 1640 {lab=vss}
N 2730 1640 2730 2000 {lab=vss}
N 2630 1500 2660 1500 {lab=dn_q}
N 2630 1500 2630 1560 {lab=dn_q}
N 2630 1560 2630 1640 {lab=dn_q}
N 2630 1640 2660 1640 {lab=dn_q}
N 2700 1530 2700 1560 {lab=dn_n}
N 2700 1560 2700 1610 {lab=dn_n}
N 2600 1560 2630 1560 {lab=dn_q}
N 3100 1420 3100 1470 {lab=vdd}
N 3100 1500 3130 1500 {lab=vdd}
N 3130 1420 3130 1500 {lab=vdd}
N 3100 1670 3100 1690 {lab=vss}
N 3100 1640 3130 1640 {lab=vss}
N 3030 1500 3060 1500 {lab=dn_n}
N 3030 1500 3030 1560 {lab=dn_n}
N 3030 1560 3030 1640 {lab=dn_n}
N 3030 1640 3060 1640 {lab=dn_n}
N 3100 1530 3100 1560 {lab=dn}
N 3100 1560 3100 1610 {lab=dn}
N 2790 1800 2820 1800 {lab=vdd}
N 3020 1800 3050 1800 {lab=vdd}
N 2860 1800 2980 1800 {lab=vss}
N 2860 1750 2860 1770 {lab=dn_n}
N 2860 1750 2940 1750 {lab=dn_n}
N 2940 1750 3020 1750 {lab=dn_n}
N 3020 1750 3020 1770 {lab=dn_n}
N 2860 1830 2860 1850 {lab=dnb}
N 2860 1850 3020 1850 {lab=dnb}
N 3020 1830 3020 1850 {lab=dnb}
N 2700 1560 2780 1560 {lab=dn_n}
N 2780 1560 2940 1560 {lab=dn_n}
N 2940 1560 3030 1560 {lab=dn_n}
N 2940 1560 2940 1750 {lab=dn_n}
N 3100 1560 3200 1560 {lab=dn}
N 3200 1560 3440 1560 {lab=dn}
N 3020 1850 3160 1850 {lab=dnb}
N 3160 1850 3440 1850 {lab=dnb}
N 0 1560 150 1560 {lab=fb}
C {ipin.sym} 0 60 0 0 {name=p1 lab=ref}
C {ipin.sym} 0 1560 0 0 {name=p2 lab=fb}
C {opin.sym} 3440 60 0 0 {name=p3 lab=up}
C {opin.sym} 3440 350 0 0 {name=p4 lab=upb}
C {opin.sym} 3440 1560 0 0 {name=p5 lab=dn}
C {opin.sym} 3440 1850 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 -80 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 500 0 1 {name=p8 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=N1 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 400 0 0 1 {name=N2 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 280 140 0 0 {name=N3 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 320 280 0 1 {name=N4 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 600 0 0 0 {name=N5 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 800 0 0 1 {name=N6 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 680 140 0 0 {name=N7 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 720 280 0 1 {name=N8 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 1120 0 0 0 {name=N9 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 1320 0 0 0 {name=N10 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 1520 0 0 1 {name=N11 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 1200 140 0 0 {name=N12 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 1200 280 0 0 {name=N13 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 1240 420 0 1 {name=N14 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 1720 0 0 0 {name=N15 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 1920 0 0 1 {name=N16 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 1800 140 0 0 {name=N17 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 1840 280 0 1 {name=N18 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 2120 0 0 0 {name=N19 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 2320 0 0 1 {name=N20 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 2200 140 0 0 {name=N21 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 2240 280 0 1 {name=N22 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 2680 0 0 0 {name=N23 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 2680 140 0 0 {name=N24 model=nmos_lvt nfin=4}
C {sym/pfet.sym} 3080 0 0 0 {name=N25 model=pmos_lvt nfin=1}
C {sym/nfet.sym} 3080 140 0 0 {name=N26 model=nmos_lvt nfin=4}
C {sym/nfet.sym} 2840 300 2 1 {name=N27 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 3000 300 0 0 {name=N28 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 200 1500 0 0 {name=N29 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 400 1500 0 1 {name=N30 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 280 1640 0 0 {name=N31 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 320 1780 0 1 {name=N32 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 600 1500 0 0 {name=N33 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 800 1500 0 1 {name=N34 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 680 1640 0 0 {name=N35 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 720 1780 0 1 {name=N36 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 1120 1500 0 0 {name=N37 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 1320 1500 0 0 {name=N38 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 1520 1500 0 1 {name=N39 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 1200 1640 0 0 {name=N40 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 1200 1780 0 0 {name=N41 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 1240 1920 0 1 {name=N42 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 1720 1500 0 0 {name=N43 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 1920 1500 0 1 {name=N44 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 1800 1640 0 0 {name=N45 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 1840 1780 0 1 {name=N46 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 2120 1500 0 0 {name=N47 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 2320 1500 0 1 {name=N48 model=pmos_lvt nfin=2}
C {sym/nfet.sym} 2200 1640 0 0 {name=N49 model=nmos_lvt nfin=2}
C {sym/nfet.sym} 2240 1780 0 1 {name=N50 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 2680 1500 0 0 {name=N51 model=pmos_lvt nfin=4}
C {sym/nfet.sym} 2680 1640 0 0 {name=N52 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 3080 1500 0 0 {name=N53 model=pmos_lvt nfin=4}
C {sym/nfet.sym} 3080 1640 0 0 {name=N54 model=nmos_lvt nfin=1}
C {sym/nfet.sym} 2840 1800 2 1 {name=N55 model=nmos_lvt nfin=2}
C {sym/pfet.sym} 3000 1800 0 0 {name=N56 model=pmos_lvt nfin=2}
C {sym/pfet.sym} 1400 760 0 0 {name=N57 model=pmos_lvt nfin=4}
C {sym/pfet.sym} 1600 760 0 1 {name=N58 model=pmos_lvt nfin=4}
C {sym/nfet.sym} 1480 900 0 0 {name=N59 model=nmos_lvt nfin=4}
C {sym/nfet.sym} 1520 1040 0 1 {name=N60 model=nmos_lvt nfin=4}
C {sym/cap.sym} 460 90 0 0 {name=CW1 value=\{cwire\}}
C {sym/cap.sym} 860 90 0 0 {name=CW2 value=\{cwire\}}
C {sym/cap.sym} 400 210 0 0 {name=CW3 value=\{cwire\}}
C {sym/cap.sym} 1660 850 0 0 {name=CW4 value=\{cwire\}}
C {sym/cap.sym} 800 210 0 0 {name=CW5 value=\{cwire\}}
C {sym/cap.sym} 1580 90 0 0 {name=CW6 value=\{cwire\}}
C {sym/cap.sym} 1320 210 0 0 {name=CW7 value=\{cwire\}}
C {sym/cap.sym} 1320 350 0 0 {name=CW8 value=\{cwire\}}
C {sym/cap.sym} 1980 90 0 0 {name=CW9 value=\{cwire\}}
C {sym/cap.sym} 2380 90 0 0 {name=CW10 value=\{cwire\}}
C {sym/cap.sym} 1920 210 0 0 {name=CW11 value=\{cwire\}}
C {sym/cap.sym} 2320 210 0 0 {name=CW12 value=\{cwire\}}
C {sym/cap.sym} 2780 90 0 0 {name=CW13 value=\{cwire\}}
C {sym/cap.sym} 3200 90 0 0 {name=CW14 value=\{cwire\}}
C {sym/cap.sym} 3160 380 0 0 {name=CW15 value=\{cwire\}}
C {sym/cap.sym} 460 1590 0 0 {name=CW16 value=\{cwire\}}
C {sym/cap.sym} 860 1590 0 0 {name=CW17 value=\{cwire\}}
C {sym/cap.sym} 400 1710 0 0 {name=CW18 value=\{cwire\}}
C {sym/cap.sym} 800 1710 0 0 {name=CW19 value=\{cwire\}}
C {sym/cap.sym} 1580 1590 0 0 {name=CW20 value=\{cwire\}}
C {sym/cap.sym} 1320 1710 0 0 {name=CW21 value=\{cwire\}}
C {sym/cap.sym} 1320 1850 0 0 {name=CW22 value=\{cwire\}}
C {sym/cap.sym} 1980 1590 0 0 {name=CW23 value=\{cwire\}}
C {sym/cap.sym} 2380 1590 0 0 {name=CW24 value=\{cwire\}}
C {sym/cap.sym} 1920 1710 0 0 {name=CW25 value=\{cwire\}}
C {sym/cap.sym} 2320 1710 0 0 {name=CW26 value=\{cwire\}}
C {sym/cap.sym} 2780 1590 0 0 {name=CW27 value=\{cwire\}}
C {sym/cap.sym} 3200 1590 0 0 {name=CW28 value=\{cwire\}}
C {sym/cap.sym} 3160 1880 0 0 {name=CW29 value=\{cwire\}}
C {sym/cap.sym} 1600 970 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 450 0 0 1 {name=l1 lab=up_armb}
C {lab_pin.sym} 330 140 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 370 280 0 1 {name=l3 lab=up_armb}
C {lab_pin.sym} 400 240 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 460 120 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 850 0 0 1 {name=l6 lab=rstb}
C {lab_pin.sym} 730 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 770 280 0 1 {name=l8 lab=rstb}
C {lab_pin.sym} 800 240 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1270 0 0 0 {name=l11 lab=rstb}
C {lab_pin.sym} 1570 0 0 1 {name=l12 lab=up_arm}
C {lab_pin.sym} 1250 140 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1250 280 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1150 280 0 0 {name=l15 lab=rstb}
C {lab_pin.sym} 1320 240 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1290 420 0 1 {name=l17 lab=up_arm}
C {lab_pin.sym} 1320 380 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1580 120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1970 0 0 1 {name=l20 lab=up_qb}
C {lab_pin.sym} 1850 140 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1890 280 0 1 {name=l22 lab=up_qb}
C {lab_pin.sym} 1920 240 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1980 120 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2370 0 0 1 {name=l25 lab=rstb}
C {lab_pin.sym} 2250 140 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2290 280 0 1 {name=l27 lab=rstb}
C {lab_pin.sym} 2320 240 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2380 120 0 1 {name=l29 lab=vss}
C {lab_wire.sym} 545 60 0 0 {name=l30 lab=up_arm}
C {lab_pin.sym} 900 60 0 1 {name=l31 lab=up_armb}
C {lab_pin.sym} 1040 60 0 0 {name=l32 lab=ref}
C {lab_wire.sym} 1645 60 0 0 {name=l33 lab=up_setb}
C {lab_wire.sym} 2065 60 0 0 {name=l34 lab=up_q}
C {lab_pin.sym} 2460 60 0 1 {name=l35 lab=up_qb}
C {lab_pin.sym} 2600 60 0 0 {name=l36 lab=up_q}
C {lab_pin.sym} 3100 190 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 3130 140 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2790 300 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 3050 300 0 1 {name=l40 lab=vdd}
C {lab_wire.sym} 2920 300 0 0 {name=l41 lab=vss}
C {lab_wire.sym} 2880 60 0 0 {name=l42 lab=up_n}
C {lab_pin.sym} 2780 120 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 3200 120 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 3160 410 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1250 680 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1250 1120 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1650 760 0 1 {name=l48 lab=dn_q}
C {lab_pin.sym} 1530 900 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1570 1040 0 1 {name=l50 lab=dn_q}
C {lab_pin.sym} 1600 1000 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1660 880 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1320 820 0 0 {name=l53 lab=up_q}
C {lab_pin.sym} 1740 820 0 1 {name=l54 lab=rstb}
C {lab_pin.sym} 450 1500 0 1 {name=l55 lab=dn_armb}
C {lab_pin.sym} 330 1640 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 370 1780 0 1 {name=l57 lab=dn_armb}
C {lab_pin.sym} 400 1740 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 460 1620 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 850 1500 0 1 {name=l60 lab=rstb}
C {lab_pin.sym} 730 1640 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 770 1780 0 1 {name=l62 lab=rstb}
C {lab_pin.sym} 800 1740 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 860 1620 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1270 1500 0 0 {name=l65 lab=rstb}
C {lab_pin.sym} 1570 1500 0 1 {name=l66 lab=dn_arm}
C {lab_pin.sym} 1250 1640 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1250 1780 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1150 1780 0 0 {name=l69 lab=rstb}
C {lab_pin.sym} 1320 1740 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1290 1920 0 1 {name=l71 lab=dn_arm}
C {lab_pin.sym} 1320 1880 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1580 1620 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1970 1500 0 1 {name=l74 lab=dn_qb}
C {lab_pin.sym} 1850 1640 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1890 1780 0 1 {name=l76 lab=dn_qb}
C {lab_pin.sym} 1920 1740 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1980 1620 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2370 1500 0 1 {name=l79 lab=rstb}
C {lab_pin.sym} 2250 1640 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2290 1780 0 1 {name=l81 lab=rstb}
C {lab_pin.sym} 2320 1740 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2380 1620 0 1 {name=l83 lab=vss}
C {lab_wire.sym} 545 1560 0 0 {name=l84 lab=dn_arm}
C {lab_pin.sym} 900 1560 0 1 {name=l85 lab=dn_armb}
C {lab_pin.sym} 1040 1560 0 0 {name=l86 lab=fb}
C {lab_wire.sym} 1645 1560 0 0 {name=l87 lab=dn_setb}
C {lab_wire.sym} 2065 1560 0 0 {name=l88 lab=dn_q}
C {lab_pin.sym} 2460 1560 0 1 {name=l89 lab=dn_qb}
C {lab_pin.sym} 2600 1560 0 0 {name=l90 lab=dn_q}
C {lab_pin.sym} 3100 1690 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3130 1640 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2790 1800 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 3050 1800 0 1 {name=l94 lab=vdd}
C {lab_wire.sym} 2920 1800 0 0 {name=l95 lab=vss}
C {lab_wire.sym} 2880 1560 0 0 {name=l96 lab=dn_n}
C {lab_pin.sym} 2780 1620 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 3200 1620 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 3160 1910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 60 1420 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 60 2000 0 0 {name=l101 lab=vss}
