v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -45 -30 -45 {}
L 4 -60 -15 -30 -15 {}
L 4 -60 15 -30 15 {}
L 4 -60 45 -30 45 {}
L 4 -30 -60 -30 60 {}
L 4 -30 60 0 60 {}
L 4 -30 -60 0 -60 {}
L 4 70 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
A 4 0 0 60 270 180 {}
A 4 65 0 5 0 360 {}
B 5 -62.5 -47.5 -57.5 -42.5 {name=a dir=in}
B 5 -62.5 -17.5 -57.5 -12.5 {name=b dir=in}
B 5 -62.5 12.5 -57.5 17.5 {name=c dir=in}
B 5 -62.5 42.5 -57.5 47.5 {name=d dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {a} -55 -58 0 0 0.15 0.15 {}
T {b} -55 -28 0 0 0.15 0.15 {}
T {c} -55 2 0 0 0.15 0.15 {}
T {d} -55 32 0 0 0.15 0.15 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
