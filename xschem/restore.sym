v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -10 40 -10 {}
L 4 40 -10 40 70 {}
L 4 40 70 -20 70 {}
L 4 -20 70 -20 -10 {}
L 4 -40 0 -20 0 {}
L 4 40 0 60 0 {}
L 4 -40 20 -20 20 {}
L 4 -40 40 -20 40 {}
L 4 -40 60 -20 60 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=gate dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=stage1 dir=out}
B 5 -42.5 37.5 -37.5 42.5 {name=vdd dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
T {@name} -15 -30 0 0 0.2 0.2 {}
T {restore} -15 75 0 0 0.2 0.2 {}
