v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=pmos
format="@spiceprefix@name @pinlist @model nfin=@nfin asej=\{ @nfin * 8.1e-16 \} adej=\{ @nfin * 8.1e-16 \} psej=\{ 2 * ( @nfin * 27e-9 + 30e-9 ) \} pdej=\{ 2 * ( @nfin * 27e-9 + 30e-9 ) \} @extra"
template="name=N1 model=pmos_rvt nfin=2 extra=\\"\\""
}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -15 0 -10 0 {}
L 4 -20 0 -5 0 {}
L 4 5 0 20 0 {}
L 4 10 15 15 20 {}
L 4 10 25 15 20 {}
B 5 17.5 27.5 22.5 32.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@nfin} 25 -15 0 0 0.2 0.2 {}
T {@name} 25 5 0 0 0.2 0.2 {}
