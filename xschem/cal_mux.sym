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
L 4 60 -10 60 210 {}
L 4 60 210 -20 210 {}
L 4 -20 210 -20 -10 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=i dir=in}
T {i} -15 -5 0 0 0.15 0.15 {}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=ib dir=in}
T {ib} -15 15 0 0 0.15 0.15 {}
L 4 -40 40 -20 40 {}
B 5 -42.5 37.5 -37.5 42.5 {name=q dir=in}
T {q} -15 35 0 0 0.15 0.15 {}
L 4 -40 60 -20 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=qb dir=in}
T {qb} -15 55 0 0 0.15 0.15 {}
L 4 -40 80 -20 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=avg_x dir=in}
T {avg_x} -15 75 0 0 0.15 0.15 {}
L 4 -40 100 -20 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=avg_xn dir=in}
T {avg_xn} -15 95 0 0 0.15 0.15 {}
L 4 -40 120 -20 120 {}
B 5 -42.5 117.5 -37.5 122.5 {name=sense0 dir=in}
T {sense0} -15 115 0 0 0.15 0.15 {}
L 4 -40 140 -20 140 {}
B 5 -42.5 137.5 -37.5 142.5 {name=sense1 dir=in}
T {sense1} -15 135 0 0 0.15 0.15 {}
L 4 -40 160 -20 160 {}
B 5 -42.5 157.5 -37.5 162.5 {name=sense2 dir=in}
T {sense2} -15 155 0 0 0.15 0.15 {}
L 4 -40 180 -20 180 {}
B 5 -42.5 177.5 -37.5 182.5 {name=sense3 dir=in}
T {sense3} -15 175 0 0 0.15 0.15 {}
L 4 -40 200 -20 200 {}
B 5 -42.5 197.5 -37.5 202.5 {name=sense4 dir=in}
T {sense4} -15 195 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=inp dir=out}
T {inp} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=inn dir=out}
T {inn} 55 15 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
T {vdd} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
T {vss} 55 55 0 1 0.15 0.15 {}
T {@name} -15 -30 0 0 0.2 0.2 {}
T {cal_mux} -15 215 0 0 0.2 0.2 {}
