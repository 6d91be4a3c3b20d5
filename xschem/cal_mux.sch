v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p3 lab=i}
N -300 0 -30 0 {lab=i}
C {sym/res.sym} 0 0 3 0 {name=R0a value=\{20k*rscale\}}
N 30 0 100 0 {lab=mi}
N 100 0 160 0 {lab=mi}
C {lab_wire.sym} 70 0 0 0 {name=lm0 lab=mi}
C {sym/cap.sym} 100 30 0 0 {name=C0a value=\{100f*cscale\}}
C {sym/cap.sym} 160 30 0 0 {name=C0w value=\{cwire\}}
N 160 0 200 0 {lab=mi}
C {sym/res.sym} 230 0 3 0 {name=R0b value=\{30k*rscale\}}
N 260 0 330 0 {lab=avg_i}
C {sym/cap.sym} 330 30 0 0 {name=C0b value=\{60f*cscale\}}
N 330 0 380 0 {lab=avg_i}
N 380 0 420 0 {lab=avg_i}
C {sym/cap.sym} 380 30 0 0 {name=C0c value=\{cwire\}}
C {lab_pin.sym} 420 0 0 1 {name=lo0 lab=avg_i}
N 100 60 100 80 {lab=vss}
N 160 60 160 80 {lab=vss}
N 330 60 330 80 {lab=vss}
N 380 60 380 80 {lab=vss}
N 100 80 380 80 {lab=vss}
C {lab_pin.sym} 380 80 0 1 {name=lv0 lab=vss}
C {ipin.sym} -300 150 0 0 {name=p4 lab=ib}
N -300 150 -30 150 {lab=ib}
C {sym/res.sym} 0 150 3 0 {name=R1a value=\{20k*rscale\}}
N 30 150 100 150 {lab=mib}
N 100 150 160 150 {lab=mib}
C {lab_wire.sym} 70 150 0 0 {name=lm1 lab=mib}
C {sym/cap.sym} 100 180 0 0 {name=C1a value=\{100f*cscale\}}
C {sym/cap.sym} 160 180 0 0 {name=C1w value=\{cwire\}}
N 160 150 200 150 {lab=mib}
C {sym/res.sym} 230 150 3 0 {name=R1b value=\{30k*rscale\}}
N 260 150 330 150 {lab=avg_ib}
C {sym/cap.sym} 330 180 0 0 {name=C1b value=\{60f*cscale\}}
N 330 150 380 150 {lab=avg_ib}
N 380 150 420 150 {lab=avg_ib}
C {sym/cap.sym} 380 180 0 0 {name=C1c value=\{cwire\}}
C {lab_pin.sym} 420 150 0 1 {name=lo1 lab=avg_ib}
N 100 210 100 230 {lab=vss}
N 160 210 160 230 {lab=vss}
N 330 210 330 230 {lab=vss}
N 380 210 380 230 {lab=vss}
N 100 230 380 230 {lab=vss}
C {lab_pin.sym} 380 230 0 1 {name=lv1 lab=vss}
C {ipin.sym} -300 300 0 0 {name=p5 lab=q}
N -300 300 -30 300 {lab=q}
C {sym/res.sym} 0 300 3 0 {name=R2a value=\{20k*rscale\}}
N 30 300 100 300 {lab=mq}
N 100 300 160 300 {lab=mq}
C {lab_wire.sym} 70 300 0 0 {name=lm2 lab=mq}
C {sym/cap.sym} 100 330 0 0 {name=C2a value=\{100f*cscale\}}
C {sym/cap.sym} 160 330 0 0 {name=C2w value=\{cwire\}}
N 160 300 200 300 {lab=mq}
C {sym/res.sym} 230 300 3 0 {name=R2b value=\{30k*rscale\}}
N 260 300 330 300 {lab=avg_q}
C {sym/cap.sym} 330 330 0 0 {name=C2b value=\{60f*cscale\}}
N 330 300 380 300 {lab=avg_q}
N 380 300 420 300 {lab=avg_q}
C {sym/cap.sym} 380 330 0 0 {name=C2c value=\{cwire\}}
C {lab_pin.sym} 420 300 0 1 {name=lo2 lab=avg_q}
N 100 360 100 380 {lab=vss}
N 160 360 160 380 {lab=vss}
N 330 360 330 380 {lab=vss}
N 380 360 380 380 {lab=vss}
N 100 380 380 380 {lab=vss}
C {lab_pin.sym} 380 380 0 1 {name=lv2 lab=vss}
C {ipin.sym} -300 450 0 0 {name=p6 lab=qb}
N -300 450 -30 450 {lab=qb}
C {sym/res.sym} 0 450 3 0 {name=R3a value=\{20k*rscale\}}
N 30 450 100 450 {lab=mqb}
N 100 450 160 450 {lab=mqb}
C {lab_wire.sym} 70 450 0 0 {name=lm3 lab=mqb}
C {sym/cap.sym} 100 480 0 0 {name=C3a value=\{100f*cscale\}}
C {sym/cap.sym} 160 480 0 0 {name=C3w value=\{cwire\}}
N 160 450 200 450 {lab=mqb}
C {sym/res.sym} 230 450 3 0 {name=R3b value=\{30k*rscale\}}
N 260 450 330 450 {lab=avg_qb}
C {sym/cap.sym} 330 480 0 0 {name=C3b value=\{60f*cscale\}}
N 330 450 380 450 {lab=avg_qb}
N 380 450 420 450 {lab=avg_qb}
C {sym/cap.sym} 380 480 0 0 {name=C3c value=\{cwire\}}
C {lab_pin.sym} 420 450 0 1 {name=lo3 lab=avg_qb}
N 100 510 100 530 {lab=vss}
N 160 510 160 530 {lab=vss}
N 330 510 330 530 {lab=vss}
N 380 510 380 530 {lab=vss}
N 100 530 380 530 {lab=vss}
C {lab_pin.sym} 380 530 0 1 {name=lv3 lab=vss}
T {two RC sections as in the phase detector, so every
comparison reaches the comparator through the same
network and settles alike (2 and 1.8 ns at tt); the
output's mean is its duty times the supply} 460 -120 0 0 0.2 0.2 {}
C {sym/res.sym} -150 570 0 0 {name=Rtop value=\{40.35k*rscale\}}
C {lab_pin.sym} -150 540 0 0 {name=ldt lab=vdd}
C {sym/res.sym} -150 630 0 0 {name=Rbottom value=\{39.65k*rscale\}}
C {lab_pin.sym} -150 660 0 0 {name=ldb lab=vss}
T {0.44 % below mid-supply: an output's mean
sits 0.23 to 0.65 % of a period below its
crossing duty, because its rising edge is the
slower, so this centres the crossing duty over
corners. 20k seen from the filter, as the
outputs' first resistor, and 8.8 uA} -330 690 0 0 0.2 0.2 {}
N -150 600 -30 600 {lab=half}
C {lab_wire.sym} -90 600 0 0 {name=lh lab=half}
N -30 600 30 600 {lab=half}
N 30 600 100 600 {lab=half}
N 100 600 160 600 {lab=half}
C {sym/cap.sym} 100 630 0 0 {name=C4a value=\{100f*cscale\}}
C {sym/cap.sym} 160 630 0 0 {name=C4w value=\{cwire\}}
N 160 600 200 600 {lab=half}
C {sym/res.sym} 230 600 3 0 {name=R4b value=\{30k*rscale\}}
N 260 600 330 600 {lab=mid}
C {sym/cap.sym} 330 630 0 0 {name=C4b value=\{60f*cscale\}}
N 330 600 380 600 {lab=mid}
N 380 600 420 600 {lab=mid}
C {sym/cap.sym} 380 630 0 0 {name=C4c value=\{cwire\}}
C {lab_pin.sym} 420 600 0 1 {name=lo4 lab=mid}
N 100 660 100 680 {lab=vss}
N 160 660 160 680 {lab=vss}
N 330 660 330 680 {lab=vss}
N 380 660 380 680 {lab=vss}
N 100 680 380 680 {lab=vss}
C {lab_pin.sym} 380 680 0 1 {name=lv4 lab=vss}
C {ipin.sym} 600 -200 0 0 {name=p7 lab=avg_x}
C {ipin.sym} 600 -180 0 0 {name=p8 lab=avg_xn}
C {ipin.sym} 600 40 0 0 {name=p9 lab=sense0}
C {mux_channel.sym} 800 0 0 0 {name=xchx}
C {lab_pin.sym} 760 0 0 0 {name=lcp0 lab=avg_x}
C {lab_pin.sym} 760 20 0 0 {name=lcn0 lab=avg_xn}
N 600 40 760 40 {lab=sense0}
C {lab_pin.sym} 880 0 0 1 {name=lci0 lab=inp}
C {lab_pin.sym} 880 20 0 1 {name=lcm0 lab=inn}
C {lab_pin.sym} 880 40 0 1 {name=lcd0 lab=vdd}
C {lab_pin.sym} 880 60 0 1 {name=lcs0 lab=vss}
C {ipin.sym} 600 190 0 0 {name=p10 lab=sense1}
C {mux_channel.sym} 800 150 0 0 {name=xchi}
C {lab_pin.sym} 760 150 0 0 {name=lcp1 lab=avg_i}
C {lab_pin.sym} 760 170 0 0 {name=lcn1 lab=mid}
N 600 190 760 190 {lab=sense1}
C {lab_pin.sym} 880 150 0 1 {name=lci1 lab=inp}
C {lab_pin.sym} 880 170 0 1 {name=lcm1 lab=inn}
C {lab_pin.sym} 880 190 0 1 {name=lcd1 lab=vdd}
C {lab_pin.sym} 880 210 0 1 {name=lcs1 lab=vss}
C {ipin.sym} 600 340 0 0 {name=p11 lab=sense2}
C {mux_channel.sym} 800 300 0 0 {name=xchib}
C {lab_pin.sym} 760 300 0 0 {name=lcp2 lab=avg_ib}
C {lab_pin.sym} 760 320 0 0 {name=lcn2 lab=mid}
N 600 340 760 340 {lab=sense2}
C {lab_pin.sym} 880 300 0 1 {name=lci2 lab=inp}
C {lab_pin.sym} 880 320 0 1 {name=lcm2 lab=inn}
C {lab_pin.sym} 880 340 0 1 {name=lcd2 lab=vdd}
C {lab_pin.sym} 880 360 0 1 {name=lcs2 lab=vss}
C {ipin.sym} 600 490 0 0 {name=p12 lab=sense3}
C {mux_channel.sym} 800 450 0 0 {name=xchq}
C {lab_pin.sym} 760 450 0 0 {name=lcp3 lab=avg_q}
C {lab_pin.sym} 760 470 0 0 {name=lcn3 lab=avg_i}
N 600 490 760 490 {lab=sense3}
C {lab_pin.sym} 880 450 0 1 {name=lci3 lab=inp}
C {lab_pin.sym} 880 470 0 1 {name=lcm3 lab=inn}
C {lab_pin.sym} 880 490 0 1 {name=lcd3 lab=vdd}
C {lab_pin.sym} 880 510 0 1 {name=lcs3 lab=vss}
C {ipin.sym} 600 640 0 0 {name=p13 lab=sense4}
C {mux_channel.sym} 800 600 0 0 {name=xchqb}
C {lab_pin.sym} 760 600 0 0 {name=lcp4 lab=avg_qb}
C {lab_pin.sym} 760 620 0 0 {name=lcn4 lab=avg_ib}
N 600 640 760 640 {lab=sense4}
C {lab_pin.sym} 880 600 0 1 {name=lci4 lab=inp}
C {lab_pin.sym} 880 620 0 1 {name=lcm4 lab=inn}
C {lab_pin.sym} 880 640 0 1 {name=lcd4 lab=vdd}
C {lab_pin.sym} 880 660 0 1 {name=lcs4 lab=vss}
T {one channel for each comparison, each with one gate in
every input, so every selection sees the same series resistance:
sense0 phase detector, sense1 I against mid-supply, sense2 Ib
against mid-supply, sense3 Q against I, sense4 Qb against Ib} 960 80 0 0 0.2 0.2 {}
C {opin.sym} 1100 -200 0 0 {name=p14 lab=inp}
C {opin.sym} 1100 -180 0 0 {name=p15 lab=inn}
