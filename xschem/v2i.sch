v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 310 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -140 560 0 1 {name=p2 lab=ibias}
C {ipin.sym} -140 510 0 0 {name=p3 lab=preset}
C {ipin.sym} -140 660 0 0 {name=p4 lab=kick}
C {iopin.sym} 5370 300 0 0 {name=p5 lab=vring}
C {iopin.sym} 5370 400 0 0 {name=p6 lab=itail_copy}
C {iopin.sym} -140 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} -140 760 0 1 {name=p8 lab=vss}
N -140 0 5020 0 {lab=vdd}
N -140 760 5020 760 {lab=vss}
C {sym/pfet.sym} 60 360 0 0 {name=N30 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 60 460 0 0 {name=N31 model=nmos_rvt nfin=2}
N 80 330 80 0 {lab=vdd}
N 80 330 80 360 {lab=vdd}
N 80 490 80 760 {lab=vss}
N 80 490 80 460 {lab=vss}
N 80 390 80 430 {lab=presetb}
N 40 360 20 360 {lab=preset}
N 20 360 20 640 {lab=preset}
N 20 640 320 640 {lab=preset}
N 320 640 320 560 {lab=preset}
N 40 460 20 460 {lab=preset}
N -140 510 20 510 {lab=preset}
C {sym/pfet.sym} 340 260 0 0 {name=N32 model=pmos_rvt nfin=24}
T {regular Vth keeps the off
leakage on vctrl low, wide
for a stiff preset} 220 70 0 0 0.2 0.2 {}
C {sym/res.sym} 360 360 0 0 {name=R2 value=\{0.5k*rscale\}}
T {low resistance
so the filter
settles within
100 ns} 260 360 0 0 0.2 0.2 {}
C {sym/res.sym} 360 460 0 0 {name=R3 value=\{0.5k*rscale\}}
C {sym/nfet.sym} 340 560 0 0 {name=N33 model=nmos_rvt nfin=24}
N 360 230 360 0 {lab=vdd}
N 360 230 360 260 {lab=vdd}
N 360 290 360 330 {lab=div_top}
N 360 390 360 430 {lab=vctrl}
N 360 490 360 530 {lab=div_bot}
N 360 590 360 760 {lab=vss}
N 360 590 360 560 {lab=vss}
N 320 260 250 260 {lab=presetb}
N 250 260 250 410 {lab=presetb}
N 250 410 80 410 {lab=presetb}
N -140 310 -60 310 {lab=vctrl}
N -60 310 -60 200 {lab=vctrl}
N -60 200 460 200 {lab=vctrl}
N 460 200 460 410 {lab=vctrl}
N 460 410 360 410 {lab=vctrl}
C {sym/nfet.sym} 520 560 0 0 {name=N1 model=nmos_lvt nfin=4}
T {ibias diode, two gates
in series} 595 500 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 660 0 0 {name=N2 model=nmos_lvt nfin=4}
N 540 590 540 630 {lab=ib_mid}
N 540 690 540 760 {lab=vss}
N 540 690 540 660 {lab=vss}
C {lab_pin.sym} 540 560 0 1 {name=l1 lab=vss}
N 540 530 540 500 {lab=ibias}
N 540 500 480 500 {lab=ibias}
N 480 500 480 660 {lab=ibias}
N 480 660 500 660 {lab=ibias}
N 500 560 480 560 {lab=ibias}
N -140 560 -100 560 {lab=ibias}
C {lab_pin.sym} 480 500 0 0 {name=l2 lab=ibias}
C {sym/pfet.sym} 760 60 0 0 {name=N34 model=pmos_slvt nfin=35}
T {Gm reference, carries the whole
Gm current; 35 fins keep it in
saturation at the window's top} 930 35 0 0 0.2 0.2 {}
C {sym/pfet.sym} 760 160 0 0 {name=N35 model=pmos_slvt nfin=35}
T {cascode on the I0 reference's
gate, so refg_x sits with ref_x} 930 135 0 0 0.2 0.2 {}
C {sym/nfet.sym} 760 260 0 0 {name=N8 model=nmos_slvt nfin=192}
C {sym/nfet.sym} 760 360 0 0 {name=N7 model=nmos_slvt nfin=192}
T {two gates in series for output
resistance, conducts at 0.2 V,
four times the old width for
four times the current} 930 330 0 0 0.2 0.2 {}
C {sym/res.sym} 780 460 0 0 {name=R1 value=\{1.75k*rscale\}}
T {degeneration sets Gm, same kind
as the filter resistor; with the
mirror of 3 it widens each band's
window about 1.4 times, room for
half a band step, a count and drift} 930 440 0 0 0.2 0.2 {}
N 780 30 780 0 {lab=vdd}
N 780 30 780 60 {lab=vdd}
N 780 90 780 130 {lab=refg_x}
N 780 190 780 230 {lab=pgm}
N 780 290 780 330 {lab=gm_mid}
N 780 390 780 430 {lab=gm_src}
N 780 490 780 760 {lab=vss}
C {lab_pin.sym} 780 160 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 780 260 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 780 360 0 1 {name=l5 lab=vss}
N 740 60 710 60 {lab=pgm}
N 710 60 710 210 {lab=pgm}
N 710 210 780 210 {lab=pgm}
C {lab_pin.sym} 740 160 0 0 {name=l6 lab=pref}
N 740 260 700 260 {lab=vctrl}
N 700 260 700 360 {lab=vctrl}
N 700 360 740 360 {lab=vctrl}
N 460 310 700 310 {lab=vctrl}
C {sym/pfet.sym} 1300 60 0 1 {name=N16 model=pmos_slvt nfin=64}
T {matches the tail amplifier
so ref_x tracks tail_x} 1375 35 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1260 460 0 0 {name=N13 model=nmos_slvt nfin=32}
T {same for the reference
cascode amplifier} 1400 400 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1260 560 0 0 {name=N14 model=nmos_lvt nfin=16}
C {sym/nfet.sym} 1260 660 0 0 {name=N15 model=nmos_lvt nfin=16}
N 1280 30 1280 0 {lab=vdd}
N 1280 30 1280 60 {lab=vdd}
N 1280 90 1280 430 {lab=pref}
N 1280 490 1280 530 {lab=pref_d}
N 1280 590 1280 630 {lab=pref_mid}
N 1280 690 1280 760 {lab=vss}
N 1280 690 1280 660 {lab=vss}
C {lab_pin.sym} 1280 460 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1280 560 0 1 {name=l8 lab=vss}
N 1240 460 1220 460 {lab=ibias}
N 1220 460 1220 660 {lab=ibias}
N 1220 660 1240 660 {lab=ibias}
N 1240 560 1220 560 {lab=ibias}
C {lab_pin.sym} 1220 460 0 0 {name=l9 lab=ibias}
C {sym/pfet.sym} 1660 60 0 1 {name=N17 model=pmos_slvt nfin=24}
T {I0 reference, same density
as the tail} 1735 30 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1620 160 0 0 {name=N18 model=pmos_slvt nfin=24}
C {sym/nfet.sym} 1620 360 0 0 {name=N6 model=nmos_slvt nfin=32}
C {sym/nfet.sym} 1620 460 0 0 {name=N5 model=nmos_slvt nfin=32}
T {two gates in series, keeps
I0 off the supply-
following pgate} 1830 430 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1620 560 0 0 {name=N3 model=nmos_lvt nfin=9}
T {fixed share, 2.25 x ibias; with the
PTAT share the I0 reference is
its old 50 uA at ss and 125 C} 1830 540 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1620 660 0 0 {name=N4 model=nmos_lvt nfin=9}
N 1640 30 1640 0 {lab=vdd}
N 1640 30 1640 60 {lab=vdd}
N 1640 90 1640 130 {lab=ref_x}
N 1640 190 1640 330 {lab=pgate0d}
N 1640 390 1640 430 {lab=cas_mid}
N 1640 490 1640 530 {lab=i0_d}
N 1640 590 1640 630 {lab=i0_mid}
N 1640 690 1640 760 {lab=vss}
N 1640 690 1640 660 {lab=vss}
C {lab_pin.sym} 1640 160 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1640 360 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1640 460 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1640 560 0 1 {name=l13 lab=vss}
N 1680 60 2010 60 {lab=pgate0d}
N 2010 60 2010 260 {lab=pgate0d}
N 1600 160 1280 160 {lab=pref}
N 1320 60 1400 60 {lab=ref_x}
N 1400 60 1400 110 {lab=ref_x}
N 1400 110 1640 110 {lab=ref_x}
N 1600 360 1580 360 {lab=ibias}
N 1580 360 1580 660 {lab=ibias}
N 1580 660 1600 660 {lab=ibias}
N 1600 460 1580 460 {lab=ibias}
N 1600 560 1580 560 {lab=ibias}
C {lab_pin.sym} 1580 360 0 0 {name=l14 lab=ibias}
C {sym/res.sym} 2190 330 0 0 {name=R4 value=\{6Meg*rscale\}}
T {I0 gate filter, 27 kHz
with C1, below 100 kHz
at every corner} 2265 270 0 0 0.2 0.2 {}
C {sym/cap.sym} 2430 330 0 0 {name=C1 value=\{1p*cscale\}}
T {to vdd, so the tail's gate
follows supply ripple; I0
slews it within about 5 ns at
power-up} 2505 290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2030 330 0 0 {name=N38 model=pmos_slvt nfin=32}
T {filter bypass under preset, settles
the I0 gate within a few ns; PMOS
alone so its capacitance is to nodes
that follow vdd} 2010 440 0 0 0.2 0.2 {}
N 1640 260 2190 260 {lab=pgate0d}
N 2190 260 2190 300 {lab=pgate0d}
N 2050 300 2050 260 {lab=pgate0d}
N 2190 360 2190 420 {lab=pgate0}
N 2050 360 2050 420 {lab=pgate0}
N 2050 420 2430 420 {lab=pgate0}
N 2430 420 2430 360 {lab=pgate0}
N 2430 300 2430 0 {lab=vdd}
C {lab_pin.sym} 2050 330 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2010 330 0 0 {name=l16 lab=presetb}
C {lab_pin.sym} 2430 420 0 1 {name=l17 lab=pgate0}
C {sym/pfet.sym} 2790 60 0 0 {name=N12 model=pmos_slvt nfin=64}
T {holds tail_x one Vsg below
vdd, its Vsg sets the source
drop} 2865 35 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2790 460 0 0 {name=N9 model=nmos_slvt nfin=32}
T {amplifier load, 40 uA,
cascoded for gain; the
current keeps the
amplifier's noise on the
cascode gate low} 2980 405 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2790 560 0 0 {name=N10 model=nmos_lvt nfin=16}
C {sym/nfet.sym} 2790 660 0 0 {name=N11 model=nmos_lvt nfin=16}
N 2810 30 2810 0 {lab=vdd}
N 2810 30 2810 60 {lab=vdd}
N 2810 90 2810 430 {lab=pboost}
N 2810 490 2810 530 {lab=boost_d}
N 2810 590 2810 630 {lab=boost_mid}
N 2810 690 2810 760 {lab=vss}
N 2810 690 2810 660 {lab=vss}
C {lab_pin.sym} 2810 460 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2810 560 0 1 {name=l19 lab=vss}
N 2770 460 2750 460 {lab=ibias}
N 2750 460 2750 660 {lab=ibias}
N 2750 660 2770 660 {lab=ibias}
N 2770 560 2750 560 {lab=ibias}
C {lab_pin.sym} 2750 460 0 0 {name=l20 lab=ibias}
C {sym/pfet.sym} 3230 60 0 0 {name=N19 model=pmos_slvt nfin=414}
T {I0 tail, 17.25 x the I0 reference, 46 x its copy,
on a filtered gate, so the bias
chain adds no noise above 40 kHz;
low Vth for headroom} 3305 35 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3640 60 0 0 {name=N36 model=pmos_slvt nfin=105}
T {Gm tail, 3 x the Gm
reference: a low ratio keeps
its unfiltered noise small} 3715 35 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3230 240 0 0 {name=N20 model=pmos_slvt nfin=428}
T {regulated cascode, the supply
rejection comes from its loop} 3305 220 0 0 0.2 0.2 {}
N 3250 30 3250 0 {lab=vdd}
N 3250 30 3250 60 {lab=vdd}
N 3660 30 3660 0 {lab=vdd}
N 3660 30 3660 60 {lab=vdd}
N 3250 90 3250 210 {lab=tail_x}
N 3660 90 3660 150 {lab=tail_x}
N 3660 150 3250 150 {lab=tail_x}
N 2770 60 2750 60 {lab=tail_x}
N 2750 60 2750 150 {lab=tail_x}
N 2750 150 3250 150 {lab=tail_x}
C {lab_pin.sym} 3210 60 0 0 {name=l21 lab=pgate0}
C {lab_pin.sym} 3620 60 0 0 {name=l22 lab=pgm}
N 3210 240 2810 240 {lab=pboost}
C {lab_pin.sym} 3250 240 0 1 {name=l23 lab=vdd}
N 3250 270 3250 300 {lab=vring}
N 3250 300 5370 300 {lab=vring}
C {sym/pfet.sym} 4110 60 0 0 {name=N21 model=pmos_slvt nfin=9}
T {I0 tail copy at 1/46, cut with the
wider Gm share to keep the loop gain} 4185 35 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4420 60 0 0 {name=N37 model=pmos_slvt nfin=2}
T {Gm tail copy at 1/52.5: two fins
are the nearest to 1/46, and the
lower ratio keeps the tt bandwidth
in its row} 4495 35 0 0 0.2 0.2 {}
C {sym/pfet.sym} 4110 240 0 0 {name=N22 model=pmos_slvt nfin=9}
N 4130 30 4130 0 {lab=vdd}
N 4130 30 4130 60 {lab=vdd}
N 4440 30 4440 0 {lab=vdd}
N 4440 30 4440 60 {lab=vdd}
N 4130 90 4130 210 {lab=copy_x}
N 4440 90 4440 150 {lab=copy_x}
N 4440 150 4130 150 {lab=copy_x}
C {lab_pin.sym} 4090 60 0 0 {name=l24 lab=pgate0}
C {lab_pin.sym} 4400 60 0 0 {name=l25 lab=pgm}
N 4090 240 4070 240 {lab=pboost}
N 4070 240 4070 340 {lab=pboost}
N 4070 340 2810 340 {lab=pboost}
C {lab_pin.sym} 4130 240 0 1 {name=l26 lab=vdd}
C {sym/nfet.sym} 4150 560 0 1 {name=N23 model=nmos_lvt nfin=4}
T {copy diode} 4000 560 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4150 660 0 1 {name=N24 model=nmos_lvt nfin=4}
C {sym/nfet.sym} 4380 560 0 0 {name=N25 model=nmos_lvt nfin=4}
T {copy output sinks from
the charge pump} 4530 500 0 0 0.2 0.2 {}
C {sym/nfet.sym} 4380 660 0 0 {name=N26 model=nmos_lvt nfin=4}
N 4130 270 4130 530 {lab=copy_d}
N 4130 590 4130 630 {lab=copy_mid}
N 4130 690 4130 760 {lab=vss}
N 4130 690 4130 660 {lab=vss}
C {lab_pin.sym} 4130 560 0 1 {name=l27 lab=vss}
N 4130 500 4190 500 {lab=copy_d}
N 4190 500 4190 660 {lab=copy_d}
N 4170 560 4190 560 {lab=copy_d}
N 4170 660 4190 660 {lab=copy_d}
N 4360 560 4190 560 {lab=copy_d}
N 4360 660 4190 660 {lab=copy_d}
N 4400 590 4400 630 {lab=out_mid}
N 4400 690 4400 760 {lab=vss}
N 4400 690 4400 660 {lab=vss}
C {lab_pin.sym} 4400 560 0 1 {name=l28 lab=vss}
N 4400 530 4400 400 {lab=itail_copy}
N 4400 400 5370 400 {lab=itail_copy}
C {sym/pfet.sym} 4820 560 0 0 {name=N27 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 4820 660 0 0 {name=N28 model=nmos_rvt nfin=2}
N 4840 690 4840 760 {lab=vss}
N 4840 690 4840 660 {lab=vss}
N 4840 590 4840 630 {lab=kickb}
C {lab_pin.sym} 4840 530 0 1 {name=l29 lab=vdd}
N 4840 530 4840 560 {lab=vdd}
N 4800 560 4780 560 {lab=kick}
N 4780 560 4780 660 {lab=kick}
N 4780 660 4800 660 {lab=kick}
C {lab_pin.sym} 4780 610 0 0 {name=l30 lab=kick}
C {sym/pfet.sym} 4960 160 0 0 {name=N29 model=pmos_slvt nfin=48}
T {bypass, several mA
into the ring} 5035 135 0 0 0.2 0.2 {}
N 4980 130 4980 0 {lab=vdd}
N 4980 130 4980 160 {lab=vdd}
N 4980 190 4980 300 {lab=vring}
N 4840 610 4900 610 {lab=kickb}
N 4900 610 4900 160 {lab=kickb}
N 4900 160 4940 160 {lab=kickb}
N -140 660 -100 660 {lab=kick}
C {lab_pin.sym} 1360 160 0 0 {name=l31 lab=pref}
C {lab_pin.sym} 710 140 0 0 {name=l32 lab=pgm}
C {lab_pin.sym} 210 410 0 0 {name=l33 lab=presetb}
C {lab_pin.sym} 2090 260 0 0 {name=l34 lab=pgate0d}
N 480 600 430 600 {lab=ibias}
C {sym/cap.sym} 430 630 0 0 {name=CW1 value=\{cwire\}}
C {lab_pin.sym} 430 660 0 0 {name=l35 lab=vss}
N 540 610 720 610 {lab=ib_mid}
C {sym/cap.sym} 720 640 0 0 {name=CW2 value=\{cwire\}}
C {lab_pin.sym} 720 670 0 1 {name=l36 lab=vss}
N 780 310 840 310 {lab=gm_mid}
C {sym/cap.sym} 840 340 0 0 {name=CW7 value=\{cwire\}}
C {lab_pin.sym} 840 370 0 1 {name=l37 lab=vss}
N 780 410 840 410 {lab=gm_src}
C {sym/cap.sym} 840 440 0 0 {name=CW8 value=\{cwire\}}
C {lab_pin.sym} 840 470 0 1 {name=l38 lab=vss}
N 780 210 840 210 {lab=pgm}
C {sym/cap.sym} 840 240 0 0 {name=CW28 value=\{cwire\}}
C {lab_pin.sym} 840 270 0 1 {name=l39 lab=vss}
N 780 110 840 110 {lab=refg_x}
C {sym/cap.sym} 840 140 0 0 {name=CW29 value=\{cwire\}}
C {lab_pin.sym} 840 170 0 1 {name=l40 lab=vss}
N 1280 300 1340 300 {lab=pref}
C {sym/cap.sym} 1340 330 0 0 {name=CW13 value=\{cwire\}}
C {lab_pin.sym} 1340 360 0 1 {name=l41 lab=vss}
N 1280 510 1340 510 {lab=pref_d}
C {sym/cap.sym} 1340 540 0 0 {name=CW14 value=\{cwire\}}
C {lab_pin.sym} 1340 570 0 1 {name=l42 lab=vss}
N 1280 610 1340 610 {lab=pref_mid}
C {sym/cap.sym} 1340 640 0 0 {name=CW15 value=\{cwire\}}
C {lab_pin.sym} 1340 670 0 1 {name=l43 lab=vss}
N 1360 60 1360 80 {lab=ref_x}
C {sym/cap.sym} 1360 110 0 0 {name=CW16 value=\{cwire\}}
C {lab_pin.sym} 1360 140 0 1 {name=l44 lab=vss}
N 1640 410 1745 410 {lab=cas_mid}
C {sym/cap.sym} 1745 440 0 0 {name=CW5 value=\{cwire\}}
C {lab_pin.sym} 1745 470 0 1 {name=l45 lab=vss}
N 1640 510 1745 510 {lab=i0_d}
N 1745 510 1960 510 {lab=i0_d}
C {sym/cap.sym} 1745 540 0 0 {name=CW3 value=\{cwire\}}
C {lab_pin.sym} 1745 570 0 1 {name=l46 lab=vss}
N 1640 610 1745 610 {lab=i0_mid}
C {sym/cap.sym} 1745 640 0 0 {name=CW4 value=\{cwire\}}
C {lab_pin.sym} 1745 670 0 1 {name=l47 lab=vss}
N 2130 260 2130 290 {lab=pgate0d}
C {sym/cap.sym} 2130 320 0 0 {name=CW6 value=\{cwire\}}
C {lab_pin.sym} 2130 350 0 1 {name=l48 lab=vss}
N 2410 420 2410 460 {lab=pgate0}
C {sym/cap.sym} 2410 490 0 0 {name=CW27 value=\{cwire\}}
C {lab_pin.sym} 2410 520 0 1 {name=l49 lab=vss}
N 2810 380 2870 380 {lab=pboost}
C {sym/cap.sym} 2870 410 0 0 {name=CW9 value=\{cwire\}}
C {lab_pin.sym} 2870 440 0 1 {name=l50 lab=vss}
N 2810 510 2870 510 {lab=boost_d}
C {sym/cap.sym} 2870 540 0 0 {name=CW10 value=\{cwire\}}
C {lab_pin.sym} 2870 570 0 1 {name=l51 lab=vss}
N 2810 610 2870 610 {lab=boost_mid}
C {sym/cap.sym} 2870 640 0 0 {name=CW11 value=\{cwire\}}
C {lab_pin.sym} 2870 670 0 1 {name=l52 lab=vss}
N 3580 150 3580 190 {lab=tail_x}
C {sym/cap.sym} 3580 220 0 0 {name=CW12 value=\{cwire\}}
C {lab_pin.sym} 3580 250 0 1 {name=l53 lab=vss}
N 4520 300 4520 320 {lab=vring}
C {sym/cap.sym} 4520 350 0 0 {name=CW17 value=\{cwire\}}
C {lab_pin.sym} 4520 380 0 1 {name=l54 lab=vss}
N 4360 150 4360 180 {lab=copy_x}
C {sym/cap.sym} 4360 210 0 0 {name=CW18 value=\{cwire\}}
C {lab_pin.sym} 4360 240 0 1 {name=l55 lab=vss}
N 4130 450 4070 450 {lab=copy_d}
C {sym/cap.sym} 4070 480 0 0 {name=CW19 value=\{cwire\}}
C {lab_pin.sym} 4070 510 0 0 {name=l56 lab=vss}
N 4130 610 4070 610 {lab=copy_mid}
C {sym/cap.sym} 4070 640 0 0 {name=CW20 value=\{cwire\}}
C {lab_pin.sym} 4070 670 0 0 {name=l57 lab=vss}
N 4480 400 4480 440 {lab=itail_copy}
C {sym/cap.sym} 4480 470 0 0 {name=CW21 value=\{cwire\}}
C {lab_pin.sym} 4480 500 0 1 {name=l58 lab=vss}
N 4400 610 4460 610 {lab=out_mid}
C {sym/cap.sym} 4460 640 0 0 {name=CW22 value=\{cwire\}}
C {lab_pin.sym} 4460 670 0 1 {name=l59 lab=vss}
N 4900 480 4940 480 {lab=kickb}
C {sym/cap.sym} 4940 510 0 0 {name=CW23 value=\{cwire\}}
C {lab_pin.sym} 4940 540 0 1 {name=l60 lab=vss}
N 250 300 210 300 {lab=presetb}
C {sym/cap.sym} 210 330 0 0 {name=CW24 value=\{cwire\}}
C {lab_pin.sym} 210 360 0 0 {name=l61 lab=vss}
N 360 310 420 310 {lab=div_top}
C {sym/cap.sym} 420 340 0 0 {name=CW25 value=\{cwire\}}
C {lab_pin.sym} 420 370 0 1 {name=l62 lab=vss}
N 360 510 420 510 {lab=div_bot}
C {sym/cap.sym} 420 540 0 0 {name=CW26 value=\{cwire\}}
C {lab_pin.sym} 420 570 0 1 {name=l63 lab=vss}
C {sym/nfet.sym} 1940 540 0 0 {name=N39 model=nmos_lvt nfin=32}
T {PTAT share of the I0 reference:
the ibias diode's Vgs less this
wider pair's across R5, which
rises with temperature; 32 fins
keep its restart kick on ibias
small} 2060 480 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1940 640 0 0 {name=N40 model=nmos_lvt nfin=32}
C {sym/res.sym} 1960 710 0 0 {name=R5 value=\{2.0k*rscale\}}
T {sets the PTAT share, about 20 uA
at ss and 125 C} 2060 690 0 0 0.2 0.2 {}
N 1960 570 1960 610 {lab=ptat_mid}
N 1960 670 1960 680 {lab=ptat_src}
N 1960 740 1960 760 {lab=vss}
N 1920 540 1900 540 {lab=ibias}
N 1900 540 1900 640 {lab=ibias}
N 1900 640 1920 640 {lab=ibias}
C {lab_pin.sym} 1900 590 0 0 {name=l64 lab=ibias}
C {lab_pin.sym} 1960 540 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1960 640 0 1 {name=l66 lab=vss}
N 1960 590 2000 590 {lab=ptat_mid}
C {sym/cap.sym} 2000 620 0 0 {name=CW30 value=\{cwire\}}
C {lab_pin.sym} 2000 650 0 1 {name=l67 lab=vss}
N 1960 675 2020 675 {lab=ptat_src}
C {sym/cap.sym} 2020 705 0 0 {name=CW31 value=\{cwire\}}
C {lab_pin.sym} 2020 735 0 1 {name=l68 lab=vss}
