v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 80 0 0 {name=p1 lab=p}
C {ipin.sym} -200 480 0 0 {name=p2 lab=n}
C {ipin.sym} -200 300 0 0 {name=p3 lab=sel}
C {opin.sym} 700 220 0 0 {name=p4 lab=inp}
C {opin.sym} 700 620 0 0 {name=p5 lab=inn}
C {iopin.sym} -200 160 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 420 0 1 {name=p7 lab=vss}
N -200 300 -40 300 {lab=sel}
N -40 250 -40 350 {lab=sel}
N -40 250 -20 250 {lab=sel}
N -40 350 -20 350 {lab=sel}
C {sym/pfet.sym} 0 250 0 0 {name=Ninvp model=pmos_rvt nfin=2}
C {sym/nfet.sym} 0 350 0 0 {name=Ninvn model=nmos_rvt nfin=1}
N -200 160 20 160 {lab=vdd}
N 20 160 20 220 {lab=vdd}
N 20 220 20 250 {lab=vdd}
N 20 350 20 380 {lab=vss}
N 20 380 20 420 {lab=vss}
N -200 420 20 420 {lab=vss}
N 20 280 20 300 {lab=selb}
N 20 300 20 320 {lab=selb}
N 20 300 120 300 {lab=selb}
C {lab_wire.sym} 80 300 0 0 {name=l1 lab=selb}
C {sym/cap.sym} 120 330 0 0 {name=Cselb value=\{cwire\}}
N 120 360 120 380 {lab=vss}
C {lab_pin.sym} 120 380 0 0 {name=l2 lab=vss}
T {the select line is static, so a
minimum inverter gives its complement} -120 440 0 0 0.2 0.2 {}
N -200 80 320 80 {lab=p}
N 320 80 520 80 {lab=p}
N 320 80 320 120 {lab=p}
N 520 80 520 120 {lab=p}
C {sym/nfet.sym} 300 150 0 0 {name=Npn model=nmos_slvt nfin=8}
C {sym/pfet.sym} 500 150 0 0 {name=Npp model=pmos_slvt nfin=8}
C {lab_pin.sym} 280 150 0 0 {name=lgpn lab=sel}
C {lab_pin.sym} 480 150 0 0 {name=lgpp lab=selb}
N 320 150 360 150 {lab=vss}
C {lab_pin.sym} 360 150 0 1 {name=lbpn lab=vss}
N 520 150 560 150 {lab=vdd}
C {lab_pin.sym} 560 150 0 1 {name=lbpp lab=vdd}
N 320 180 320 220 {lab=inp}
N 520 180 520 220 {lab=inp}
N 320 220 520 220 {lab=inp}
N 520 220 700 220 {lab=inp}
N -200 480 320 480 {lab=n}
N 320 480 520 480 {lab=n}
N 320 480 320 520 {lab=n}
N 520 480 520 520 {lab=n}
C {sym/nfet.sym} 300 550 0 0 {name=Nnn model=nmos_slvt nfin=8}
C {sym/pfet.sym} 500 550 0 0 {name=Nnp model=pmos_slvt nfin=8}
C {lab_pin.sym} 280 550 0 0 {name=lgnn lab=sel}
C {lab_pin.sym} 480 550 0 0 {name=lgnp lab=selb}
N 320 550 360 550 {lab=vss}
C {lab_pin.sym} 360 550 0 1 {name=lbnn lab=vss}
N 520 550 560 550 {lab=vdd}
C {lab_pin.sym} 560 550 0 1 {name=lbnp lab=vdd}
N 320 580 320 620 {lab=inn}
N 520 580 520 620 {lab=inn}
N 320 620 520 620 {lab=inn}
N 520 620 700 620 {lab=inn}
T {pass gates of 8 fins of super-low Vt: about
1 kOhm at mid-supply, a few percent of the
filter's 30k, so the comparator's kick recovers
through the filter as it does through the
swap gates} 600 300 0 0 0.2 0.2 {}
