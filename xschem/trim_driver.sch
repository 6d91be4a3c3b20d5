v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -260 0 1 {name=p9 lab=vdd}
C {iopin.sym} -100 -220 0 1 {name=p10 lab=vss}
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
T {bit 6: output PMOS 32 fins for 128 load fins, NMOS half of it,
first stage 2 fins for a fanout of about 24} 520 520 0 0 0.2 0.2 {}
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
T {bit 7: output PMOS 64 fins for 256 load fins, NMOS half of it,
first stage 4 fins for a fanout of about 24} 520 800 0 0 0.2 0.2 {}
