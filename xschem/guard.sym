v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cap=@cap copy_l=@copy_l"
template="name=x1 cap=5.5 copy_l=4"
}
V {}
S {}
E {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=trigger dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vbn dir=in}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {in} -36 -27 0 0 0.15 0.15 {}
T {trigger} -36 13 0 0 0.15 0.15 {}
T {out} 36 -7 0 1 0.15 0.15 {}
T {vbn} -18 28 0 1 0.15 0.15 {}
T {guard} -15 -12 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {cap=@cap copy_l=@copy_l} 45 -40 0 0 0.15 0.15 {}
