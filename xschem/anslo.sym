v {xschem version=3.4.7 file_version=1.2
* ANSLO LNA symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_primitive=true
template="name=xlna"
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 130 -140 130 140 {}
L 4 130 140 -130 140 {}
L 4 -130 140 -130 -140 {}
L 4 -150 -110 -130 -110 {}
L 4 -150 -80 -130 -80 {}
L 4 130 -110 150 -110 {}
L 4 130 -80 150 -80 {}
L 4 -150 -30 -130 -30 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 -150 60 -130 60 {}
L 4 -150 80 -130 80 {}
L 4 -150 100 -130 100 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=rf_inp dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=rf_inn dir=in}
B 5 147.5 -112.5 152.5 -107.5 {name=outp dir=out}
B 5 147.5 -82.5 152.5 -77.5 {name=outn dir=out}
B 5 -152.5 -32.5 -147.5 -27.5 {name=en dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=clamp dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=b3 dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=b2 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=b1 dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=b0 dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {rf_inp} -125 -116 0 0 0.2 0.2 {}
T {rf_inn} -125 -86 0 0 0.2 0.2 {}
T {outp} 125 -116 0 1 0.2 0.2 {}
T {outn} 125 -86 0 1 0.2 0.2 {}
T {en} -125 -36 0 0 0.2 0.2 {}
T {clamp} -125 -6 0 0 0.2 0.2 {}
T {b3} -125 34 0 0 0.2 0.2 {}
T {b2} -125 54 0 0 0.2 0.2 {}
T {b1} -125 74 0 0 0.2 0.2 {}
T {b0} -125 94 0 0 0.2 0.2 {}
T {vdd} -9 -136 0 0 0.2 0.2 {}
T {vss} -9 123 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -130 -160 0 0 0.2 0.2 {}
