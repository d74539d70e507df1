v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -60 50 -60 50 60 -50 60 -50 -60 {}
L 4 -70 -40 -50 -40 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 -70 40 -50 40 {}
L 4 50 -20 70 -20 {}
L 4 50 0 70 0 {}
L 4 50 20 70 20 {}
L 4 50 40 70 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=clk dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=clk_b dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=p1 dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=p2_b dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=vbn dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=hold1 dir=out}
B 5 67.5 -2.5 72.5 2.5 {name=hold2 dir=out}
B 5 67.5 17.5 72.5 22.5 {name=reset dir=out}
B 5 67.5 37.5 72.5 42.5 {name=clamp dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {clk} -46 -47 0 0 0.15 0.15 {}
T {clk_b} -46 -27 0 0 0.15 0.15 {}
T {p1} -46 -7 0 0 0.15 0.15 {}
T {p2_b} -46 13 0 0 0.15 0.15 {}
T {vbn} -46 33 0 0 0.15 0.15 {}
T {hold1} 46 -27 0 1 0.15 0.15 {}
T {hold2} 46 -7 0 1 0.15 0.15 {}
T {reset} 46 13 0 1 0.15 0.15 {}
T {clamp} 46 33 0 1 0.15 0.15 {}
T {ready} -18 -52 0 0 0.2 0.2 {}
T {@name} 55 -75 0 0 0.2 0.2 {}
