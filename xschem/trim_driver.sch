v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -260 0 1 {name=p9 lab=vdd}
C {iopin.sym} -100 -220 0 1 {name=p10 lab=vss}
C {ipin.sym} -100 0 0 0 {name=p11 lab=trim4}
N -100 0 80 0 {lab=trim4}
C {sym/pfet.sym} 100 -50 0 0 {name=Nip4 model=pmos_rvt nfin=1}
C {sym/nfet.sym} 100 50 0 0 {name=Nin4 model=nmos_rvt nfin=1}
N 80 -50 80 50 {lab=trim4}
N 120 -20 120 20 {lab=net4}
N 120 -80 120 -50 {lab=vdd}
N 120 -120 120 -80 {lab=vdd}
N 120 50 120 80 {lab=vss}
N 120 80 120 120 {lab=vss}
N 120 0 280 0 {lab=net4}
C {sym/pfet.sym} 300 -50 0 0 {name=Nop4 model=pmos_rvt nfin=8}
C {sym/nfet.sym} 300 50 0 0 {name=Non4 model=nmos_rvt nfin=4}
N 280 -50 280 50 {lab=net4}
N 320 -20 320 20 {lab=bit4}
N 320 -80 320 -50 {lab=vdd}
N 320 -120 320 -80 {lab=vdd}
N 320 50 320 80 {lab=vss}
N 320 80 320 120 {lab=vss}
N 320 0 440 0 {lab=bit4}
C {opin.sym} 440 0 0 0 {name=p12 lab=bit4}
C {sym/cap.sym} 200 30 0 0 {name=Cnet4 value=\{cwire\}}
N 200 60 200 120 {lab=vss}
N 0 -120 320 -120 {lab=vdd}
C {lab_pin.sym} 0 -120 0 0 {name=lvdd4 lab=vdd}
N 0 120 320 120 {lab=vss}
C {lab_pin.sym} 0 120 0 0 {name=lvss4 lab=vss}
T {bit 4: output PMOS 8 fins for 34 load fins, NMOS half of it,
first stage 1 fin} 520 -40 0 0 0.2 0.2 {}
C {ipin.sym} -100 280 0 0 {name=p13 lab=trim5}
N -100 280 80 280 {lab=trim5}
C {sym/pfet.sym} 100 230 0 0 {name=Nip5 model=pmos_rvt nfin=1}
C {sym/nfet.sym} 100 330 0 0 {name=Nin5 model=nmos_rvt nfin=1}
N 80 230 80 330 {lab=trim5}
N 120 260 120 300 {lab=net5}
N 120 200 120 230 {lab=vdd}
N 120 160 120 200 {lab=vdd}
N 120 330 120 360 {lab=vss}
N 120 360 120 400 {lab=vss}
N 120 280 280 280 {lab=net5}
C {sym/pfet.sym} 300 230 0 0 {name=Nop5 model=pmos_rvt nfin=16}
C {sym/nfet.sym} 300 330 0 0 {name=Non5 model=nmos_rvt nfin=8}
N 280 230 280 330 {lab=net5}
N 320 260 320 300 {lab=bit5}
N 320 200 320 230 {lab=vdd}
N 320 160 320 200 {lab=vdd}
N 320 330 320 360 {lab=vss}
N 320 360 320 400 {lab=vss}
N 320 280 440 280 {lab=bit5}
C {opin.sym} 440 280 0 0 {name=p14 lab=bit5}
C {sym/cap.sym} 200 310 0 0 {name=Cnet5 value=\{cwire\}}
N 200 340 200 400 {lab=vss}
N 0 160 320 160 {lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=lvdd5 lab=vdd}
N 0 400 320 400 {lab=vss}
C {lab_pin.sym} 0 400 0 0 {name=lvss5 lab=vss}
T {bit 5: output PMOS 16 fins for 68 load fins, NMOS half of it,
first stage 1 fin} 520 240 0 0 0.2 0.2 {}
C {ipin.sym} -100 560 0 0 {name=p3 lab=trim6}
N -100 560 80 560 {lab=trim6}
C {sym/pfet.sym} 100 510 0 0 {name=Nip6 model=pmos_rvt nfin=2}
C {sym/nfet.sym} 100 610 0 0 {name=Nin6 model=nmos_rvt nfin=1}
N 80 510 80 610 {lab=trim6}
N 120 540 120 580 {lab=net6}
N 120 480 120 510 {lab=vdd}
N 120 440 120 480 {lab=vdd}
N 120 610 120 640 {lab=vss}
N 120 640 120 680 {lab=vss}
N 120 560 280 560 {lab=net6}
C {sym/pfet.sym} 300 510 0 0 {name=Nop6 model=pmos_rvt nfin=32}
C {sym/nfet.sym} 300 610 0 0 {name=Non6 model=nmos_rvt nfin=16}
N 280 510 280 610 {lab=net6}
N 320 540 320 580 {lab=bit6}
N 320 480 320 510 {lab=vdd}
N 320 440 320 480 {lab=vdd}
N 320 610 320 640 {lab=vss}
N 320 640 320 680 {lab=vss}
N 320 560 440 560 {lab=bit6}
C {opin.sym} 440 560 0 0 {name=p7 lab=bit6}
C {sym/cap.sym} 200 590 0 0 {name=Cnet6 value=\{cwire\}}
N 200 620 200 680 {lab=vss}
N 0 440 320 440 {lab=vdd}
C {lab_pin.sym} 0 440 0 0 {name=lvdd6 lab=vdd}
N 0 680 320 680 {lab=vss}
C {lab_pin.sym} 0 680 0 0 {name=lvss6 lab=vss}
T {bit 6: output PMOS 32 fins for 136 load fins, NMOS half of it,
first stage 2 fins for a fanout of about 24.
Every output PMOS has one fin for 4.25 load fins it holds high,
so every driven bit loses the same share of its weight
to the loads' charge} 520 520 0 0 0.2 0.2 {}
C {ipin.sym} -100 840 0 0 {name=p4 lab=trim7}
N -100 840 80 840 {lab=trim7}
C {sym/pfet.sym} 100 790 0 0 {name=Nip7 model=pmos_rvt nfin=4}
C {sym/nfet.sym} 100 890 0 0 {name=Nin7 model=nmos_rvt nfin=2}
N 80 790 80 890 {lab=trim7}
N 120 820 120 860 {lab=net7}
N 120 760 120 790 {lab=vdd}
N 120 720 120 760 {lab=vdd}
N 120 890 120 920 {lab=vss}
N 120 920 120 960 {lab=vss}
N 120 840 280 840 {lab=net7}
C {sym/pfet.sym} 300 790 0 0 {name=Nop7 model=pmos_rvt nfin=64}
C {sym/nfet.sym} 300 890 0 0 {name=Non7 model=nmos_rvt nfin=32}
N 280 790 280 890 {lab=net7}
N 320 820 320 860 {lab=bit7}
N 320 760 320 790 {lab=vdd}
N 320 720 320 760 {lab=vdd}
N 320 890 320 920 {lab=vss}
N 320 920 320 960 {lab=vss}
N 320 840 440 840 {lab=bit7}
C {opin.sym} 440 840 0 0 {name=p8 lab=bit7}
C {sym/cap.sym} 200 870 0 0 {name=Cnet7 value=\{cwire\}}
N 200 900 200 960 {lab=vss}
N 0 720 320 720 {lab=vdd}
C {lab_pin.sym} 0 720 0 0 {name=lvdd7 lab=vdd}
N 0 960 320 960 {lab=vss}
C {lab_pin.sym} 0 960 0 0 {name=lvss7 lab=vss}
T {bit 7: output PMOS 64 fins for 272 load fins, NMOS half of it,
first stage 4 fins for a fanout of about 24} 520 800 0 0 0.2 0.2 {}
