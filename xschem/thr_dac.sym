v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -10 60 -10 {}
L 4 60 -10 60 110 {}
L 4 60 110 -20 110 {}
L 4 -20 110 -20 -10 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=thr0 dir=in}
T {thr0} -15 -5 0 0 0.15 0.15 {}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=thr1 dir=in}
T {thr1} -15 15 0 0 0.15 0.15 {}
L 4 -40 40 -20 40 {}
B 5 -42.5 37.5 -37.5 42.5 {name=thr2 dir=in}
T {thr2} -15 35 0 0 0.15 0.15 {}
L 4 -40 60 -20 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=thr3 dir=in}
T {thr3} -15 55 0 0 0.15 0.15 {}
L 4 -40 80 -20 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=thr4 dir=in}
T {thr4} -15 75 0 0 0.15 0.15 {}
L 4 -40 100 -20 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=thr5 dir=in}
T {thr5} -15 95 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=avg_x dir=out}
T {avg_x} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=avg_xn dir=out}
T {avg_xn} 55 15 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
T {vdd} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
T {vss} 55 55 0 1 0.15 0.15 {}
T {@name} -15 -30 0 0 0.2 0.2 {}
T {thr_dac} -15 115 0 0 0.2 0.2 {}
