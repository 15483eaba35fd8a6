v {xschem version=3.4.7 file_version=1.2
* ANSLO sequencer symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_primitive=true
template="name=xseq"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 -120 30 -100 30 {}
L 4 100 -30 120 -30 {}
L 4 100 0 120 0 {}
L 4 100 30 120 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=clk dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=rst_n dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=pd dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=en dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=clamp dir=out}
B 5 117.5 27.5 122.5 32.5 {name=ready dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {clk} -95 -36 0 0 0.2 0.2 {}
T {rst_n} -95 -6 0 0 0.2 0.2 {}
T {pd} -95 24 0 0 0.2 0.2 {}
T {en} 95 -36 0 1 0.2 0.2 {}
T {clamp} 95 -6 0 1 0.2 0.2 {}
T {ready} 95 24 0 1 0.2 0.2 {}
T {vdd} -9 -56 0 0 0.2 0.2 {}
T {vss} -9 43 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -100 -80 0 0 0.2 0.2 {}
