v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 -80 0 0 {name=p1 lab=node}
C {sym/pfet.sym} 100 0 0 0 {name=N0 model=pmos_rvt nfin=1}
N 80 -80 80 0 {lab=node}
N 120 -30 120 0 {lab=t0}
N 120 0 120 30 {lab=t0}
N 120 30 120 100 {lab=t0}
C {ipin.sym} 120 100 3 0 {name=p2 lab=t0}
T {LSB, one fin} 80 130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 0 0 0 {name=N1 model=pmos_rvt nfin=2}
N 240 -80 240 0 {lab=node}
N 280 -30 280 0 {lab=t1}
N 280 0 280 30 {lab=t1}
N 280 30 280 100 {lab=t1}
C {ipin.sym} 280 100 3 0 {name=p3 lab=t1}
T {2 fins} 240 130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 0 0 0 {name=N2 model=pmos_rvt nfin=4}
N 400 -80 400 0 {lab=node}
N 440 -30 440 0 {lab=t2}
N 440 0 440 30 {lab=t2}
N 440 30 440 100 {lab=t2}
C {ipin.sym} 440 100 3 0 {name=p4 lab=t2}
T {4 fins} 400 130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 580 0 0 0 {name=N3 model=pmos_rvt nfin=8}
N 560 -80 560 0 {lab=node}
N 600 -30 600 0 {lab=t3}
N 600 0 600 30 {lab=t3}
N 600 30 600 100 {lab=t3}
C {ipin.sym} 600 100 3 0 {name=p5 lab=t3}
T {8 fins} 560 130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 740 0 0 0 {name=N4 model=pmos_rvt nfin=17}
N 720 -80 720 0 {lab=node}
N 760 -30 760 0 {lab=t4}
N 760 0 760 30 {lab=t4}
N 760 30 760 100 {lab=t4}
C {ipin.sym} 760 100 3 0 {name=p6 lab=t4}
T {17 fins, one over
bits 0 to 3 together} 720 130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 0 0 0 {name=N5 model=pmos_rvt nfin=34}
N 880 -80 880 0 {lab=node}
N 920 -30 920 0 {lab=t5}
N 920 0 920 30 {lab=t5}
N 920 30 920 100 {lab=t5}
C {ipin.sym} 920 100 3 0 {name=p7 lab=t5}
T {34 fins} 880 130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1060 0 0 0 {name=N6 model=pmos_rvt nfin=68}
N 1040 -80 1040 0 {lab=node}
N 1080 -30 1080 0 {lab=t6}
N 1080 0 1080 30 {lab=t6}
N 1080 30 1080 100 {lab=t6}
C {ipin.sym} 1080 100 3 0 {name=p8 lab=t6}
T {68 fins} 1040 130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1220 0 0 0 {name=N7 model=pmos_rvt nfin=136}
N 1200 -80 1200 0 {lab=node}
N 1240 -30 1240 0 {lab=t7}
N 1240 0 1240 30 {lab=t7}
N 1240 30 1240 100 {lab=t7}
C {ipin.sym} 1240 100 3 0 {name=p9 lab=t7}
T {MSB, 136 fins} 1200 130 0 0 0.2 0.2 {}
N -60 -80 1200 -80 {lab=node}
T {each bit a PMOS with its gate on the node and its channel tied to the bit: it adds charge below vdd-|Vt|
when the bit is high. Bits 4 to 7 sit behind a local driver that costs each of them the same 4 to 5 %
of its weight, so they are binary among themselves at 17 fins for bit 4, one fin over bits 0 to 3 together.
Every carry then steps forward by about one code less 17 times that share.} -60 200 0 0 0.2 0.2 {}
C {iopin.sym} -60 300 0 0 {name=p10 lab=vss}
T {not used inside, kept for the symbol} 0 292 0 0 0.2 0.2 {}
