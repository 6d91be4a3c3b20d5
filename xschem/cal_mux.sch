v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p3 lab=i}
N -300 0 -40 0 {lab=i}
C {duty_sense.sym} 0 0 0 0 {name=xsensei}
C {lab_pin.sym} 80 0 0 1 {name=lai lab=avg_i}
C {lab_pin.sym} 80 20 0 1 {name=lni lab=avg_ni}
C {lab_pin.sym} 80 40 0 1 {name=ldi lab=vdd}
C {lab_pin.sym} 80 60 0 1 {name=lsi lab=vss}
C {ipin.sym} -300 150 0 0 {name=p4 lab=ib}
N -300 150 -40 150 {lab=ib}
C {duty_sense.sym} 0 150 0 0 {name=xsenseib}
C {lab_pin.sym} 80 150 0 1 {name=laib lab=avg_ib}
C {lab_pin.sym} 80 170 0 1 {name=lnib lab=avg_nib}
C {lab_pin.sym} 80 190 0 1 {name=ldib lab=vdd}
C {lab_pin.sym} 80 210 0 1 {name=lsib lab=vss}
C {ipin.sym} -300 300 0 0 {name=p5 lab=q}
N -300 300 -40 300 {lab=q}
C {duty_sense.sym} 0 300 0 0 {name=xsenseq}
C {lab_pin.sym} 80 300 0 1 {name=laq lab=avg_q}
C {lab_pin.sym} 80 320 0 1 {name=lnq lab=avg_nq}
C {lab_pin.sym} 80 340 0 1 {name=ldq lab=vdd}
C {lab_pin.sym} 80 360 0 1 {name=lsq lab=vss}
C {ipin.sym} -300 450 0 0 {name=p6 lab=qb}
N -300 450 -40 450 {lab=qb}
C {duty_sense.sym} 0 450 0 0 {name=xsenseqb}
C {lab_pin.sym} 80 450 0 1 {name=laqb lab=avg_qb}
C {lab_pin.sym} 80 470 0 1 {name=lnqb lab=avg_nqb}
C {lab_pin.sym} 80 490 0 1 {name=ldqb lab=vdd}
C {lab_pin.sym} 80 510 0 1 {name=lsqb lab=vss}
T {each pin's mean and the mean of an inverting stage that it drives.
The Q and Qb stages are loads only, so that all four pins carry the same} -300 560 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 760 170 0 0 {name=lcn1 lab=avg_ni}
N 600 190 760 190 {lab=sense1}
C {lab_pin.sym} 880 150 0 1 {name=lci1 lab=inp}
C {lab_pin.sym} 880 170 0 1 {name=lcm1 lab=inn}
C {lab_pin.sym} 880 190 0 1 {name=lcd1 lab=vdd}
C {lab_pin.sym} 880 210 0 1 {name=lcs1 lab=vss}
C {ipin.sym} 600 340 0 0 {name=p11 lab=sense2}
C {mux_channel.sym} 800 300 0 0 {name=xchib}
C {lab_pin.sym} 760 300 0 0 {name=lcp2 lab=avg_ib}
C {lab_pin.sym} 760 320 0 0 {name=lcn2 lab=avg_nib}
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
sense0 phase detector, sense1 I against its inverse, sense2 Ib
against its inverse, sense3 Q against I, sense4 Qb against Ib} 960 80 0 0 0.2 0.2 {}
C {opin.sym} 1100 -200 0 0 {name=p14 lab=inp}
C {opin.sym} 1100 -180 0 0 {name=p15 lab=inn}
