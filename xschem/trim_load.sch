v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=node}
C {ipin.sym} -400 80 0 0 {name=p2 lab=t0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=t1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=t2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=t3}
C {ipin.sym} -400 240 0 0 {name=p6 lab=t4}
C {ipin.sym} -400 280 0 0 {name=p7 lab=t5}
C {ipin.sym} -400 320 0 0 {name=p8 lab=t6}
C {ipin.sym} -400 360 0 0 {name=p9 lab=t7}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss}
C {sym/pfet.sym} 0 0 0 0 {name=N0 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=t0}
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=t0}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=node}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=t0}
T {gate on the node, channel tied to the bit: adds charge below vdd-|Vt| when the bit is high, binary in fins} -60 50 0 0 0.2 0.2 {}
C {sym/pfet.sym} 200 0 0 0 {name=N1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=t1}
C {lab_pin.sym} 220 -30 0 0 {name=l16 lab=t1}
C {lab_pin.sym} 180 0 0 0 {name=l17 lab=node}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=t1}
C {sym/pfet.sym} 400 0 0 0 {name=N2 model=pmos_rvt nfin=4}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=t2}
C {lab_pin.sym} 420 -30 0 0 {name=l20 lab=t2}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=node}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=t2}
C {sym/pfet.sym} 600 0 0 0 {name=N3 model=pmos_rvt nfin=8}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=t3}
C {lab_pin.sym} 620 -30 0 0 {name=l24 lab=t3}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=node}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=t3}
C {sym/pfet.sym} 800 0 0 0 {name=N4 model=pmos_rvt nfin=16}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=t4}
C {lab_pin.sym} 820 -30 0 0 {name=l28 lab=t4}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=node}
C {lab_pin.sym} 820 0 0 0 {name=l30 lab=t4}
C {sym/pfet.sym} 1000 0 0 0 {name=N5 model=pmos_rvt nfin=32}
C {lab_pin.sym} 1020 30 0 0 {name=l31 lab=t5}
C {lab_pin.sym} 1020 -30 0 0 {name=l32 lab=t5}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=node}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=t5}
C {sym/pfet.sym} 1200 0 0 0 {name=N6 model=pmos_rvt nfin=64}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=t6}
C {lab_pin.sym} 1220 -30 0 0 {name=l36 lab=t6}
C {lab_pin.sym} 1180 0 0 0 {name=l37 lab=node}
C {lab_pin.sym} 1220 0 0 0 {name=l38 lab=t6}
C {sym/pfet.sym} 1400 0 0 0 {name=N7 model=pmos_rvt nfin=128}
C {lab_pin.sym} 1420 30 0 0 {name=l39 lab=t7}
C {lab_pin.sym} 1420 -30 0 0 {name=l40 lab=t7}
C {lab_pin.sym} 1380 0 0 0 {name=l41 lab=node}
C {lab_pin.sym} 1420 0 0 0 {name=l42 lab=t7}
