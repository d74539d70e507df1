v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cap=@cap"
template="name=x1 cap=14"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=enable_b dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 77.5 17.5 82.5 22.5 {name=gate dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {enable_b} -56 -7 0 0 0.15 0.15 {}
T {out} 56 -27 0 1 0.15 0.15 {}
T {gate} 56 13 0 1 0.15 0.15 {}
T {tripler} -20 -30 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {cap=@cap} 65 -40 0 0 0.15 0.15 {}
