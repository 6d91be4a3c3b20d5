v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 60 -30 {}
L 4 60 -30 60 110 {}
L 4 60 110 -20 110 {}
L 4 -20 110 -20 -30 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=trim4 dir=in}
T {trim4} -15 -5 0 0 0.15 0.15 {}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=trim5 dir=in}
T {trim5} -15 15 0 0 0.15 0.15 {}
L 4 -40 40 -20 40 {}
B 5 -42.5 37.5 -37.5 42.5 {name=trim6 dir=in}
T {trim6} -15 35 0 0 0.15 0.15 {}
L 4 -40 60 -20 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=trim7 dir=in}
T {trim7} -15 55 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=bit4 dir=out}
T {bit4} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=bit5 dir=out}
T {bit5} 55 15 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=bit6 dir=out}
T {bit6} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=bit7 dir=out}
T {bit7} 55 55 0 1 0.15 0.15 {}
L 4 -40 80 -20 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vdd dir=inout}
T {vdd} -15 75 0 0 0.15 0.15 {}
L 4 -40 100 -20 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
T {vss} -15 95 0 0 0.15 0.15 {}
T {@name} -15 -50 0 0 0.2 0.2 {}
T {trim_driver} -15 115 0 0 0.2 0.2 {}
