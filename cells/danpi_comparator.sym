v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 14 -54 20 {}
L 4 -54 20 -60 26 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=d dir=out}
B 5 77.5 17.5 82.5 22.5 {name=db dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSSA dir=inout}
T {@symname} -50 -6 0 0 0.25 0.25 {}
T {@name} 62 -78 0 0 0.2 0.2 {}
T {IP} -54 -46 0 0 0.2 0.2 {}
T {IN} -54 -26 0 0 0.2 0.2 {}
T {clk} -50 14 0 0 0.2 0.2 {}
T {d} 54 -26 0 1 0.2 0.2 {}
T {db} 54 14 0 1 0.2 0.2 {}
T {VDDA} 4 -58 0 0 0.2 0.2 {}
T {VSSA} 4 46 0 0 0.2 0.2 {}
