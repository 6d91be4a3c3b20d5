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
L 4 60 -10 60 270 {}
L 4 60 270 -20 270 {}
L 4 -20 270 -20 -10 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
T {in} -15 -5 0 0 0.15 0.15 {}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=trim0 dir=in}
T {trim0} -15 15 0 0 0.15 0.15 {}
L 4 -40 40 -20 40 {}
B 5 -42.5 37.5 -37.5 42.5 {name=trim1 dir=in}
T {trim1} -15 35 0 0 0.15 0.15 {}
L 4 -40 60 -20 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=trim2 dir=in}
T {trim2} -15 55 0 0 0.15 0.15 {}
L 4 -40 80 -20 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=trim3 dir=in}
T {trim3} -15 75 0 0 0.15 0.15 {}
L 4 -40 100 -20 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=trim4 dir=in}
T {trim4} -15 95 0 0 0.15 0.15 {}
L 4 -40 120 -20 120 {}
B 5 -42.5 117.5 -37.5 122.5 {name=trim5 dir=in}
T {trim5} -15 115 0 0 0.15 0.15 {}
L 4 -40 140 -20 140 {}
B 5 -42.5 137.5 -37.5 142.5 {name=trim6 dir=in}
T {trim6} -15 135 0 0 0.15 0.15 {}
L 4 -40 160 -20 160 {}
B 5 -42.5 157.5 -37.5 162.5 {name=trim7 dir=in}
T {trim7} -15 155 0 0 0.15 0.15 {}
L 4 -40 180 -20 180 {}
B 5 -42.5 177.5 -37.5 182.5 {name=duty0 dir=in}
T {duty0} -15 175 0 0 0.15 0.15 {}
L 4 -40 200 -20 200 {}
B 5 -42.5 197.5 -37.5 202.5 {name=duty1 dir=in}
T {duty1} -15 195 0 0 0.15 0.15 {}
L 4 -40 220 -20 220 {}
B 5 -42.5 217.5 -37.5 222.5 {name=duty2 dir=in}
T {duty2} -15 215 0 0 0.15 0.15 {}
L 4 -40 240 -20 240 {}
B 5 -42.5 237.5 -37.5 242.5 {name=duty3 dir=in}
T {duty3} -15 235 0 0 0.15 0.15 {}
L 4 -40 260 -20 260 {}
B 5 -42.5 257.5 -37.5 262.5 {name=duty4 dir=in}
T {duty4} -15 255 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
T {vdd} 55 15 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {vss} 55 35 0 1 0.15 0.15 {}
T {@name} -15 -30 0 0 0.2 0.2 {}
T {outbuf} -15 275 0 0 0.2 0.2 {}
