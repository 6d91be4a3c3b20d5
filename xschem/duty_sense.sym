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
L 4 60 -10 60 70 {}
L 4 60 70 -20 70 {}
L 4 -20 70 -20 -10 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
T {in} -15 -5 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=avg dir=out}
T {avg} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=avg_n dir=out}
T {avg_n} 55 15 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
T {vdd} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
T {vss} 55 55 0 1 0.15 0.15 {}
T {@name} -15 -30 0 0 0.2 0.2 {}
T {duty_sense} -15 75 0 0 0.2 0.2 {}
