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
L 4 40 -10 40 190 {}
L 4 40 190 -20 190 {}
L 4 -20 190 -20 -10 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 -40 40 -20 40 {}
L 4 -40 60 -20 60 {}
L 4 -40 80 -20 80 {}
L 4 -40 100 -20 100 {}
L 4 -40 120 -20 120 {}
L 4 -40 140 -20 140 {}
L 4 -40 160 -20 160 {}
L 4 -40 180 -20 180 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=node dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=t0 dir=in}
B 5 -42.5 37.5 -37.5 42.5 {name=t1 dir=in}
B 5 -42.5 57.5 -37.5 62.5 {name=t2 dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=t3 dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=t4 dir=in}
B 5 -42.5 117.5 -37.5 122.5 {name=t5 dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=t6 dir=in}
B 5 -42.5 157.5 -37.5 162.5 {name=t7 dir=in}
B 5 -42.5 177.5 -37.5 182.5 {name=vss dir=inout}
T {@name} -15 -30 0 0 0.2 0.2 {}
T {trim_load} -15 195 0 0 0.2 0.2 {}
