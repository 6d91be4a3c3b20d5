v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
T {clk} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
T {q} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
T {qb} 55 14 0 1 0.2 0.2 {}
L 4 -20 60 -20 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vdd dir=inout}
T {vdd} -15 40 0 0 0.2 0.2 {}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {vss} 25 40 0 0 0.2 0.2 {}
T {@symname} -55 -40 0 0 0.25 0.25 {}
T {@name} -55 -60 0 0 0.25 0.25 {}
