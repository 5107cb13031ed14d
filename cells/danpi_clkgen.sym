v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
T {@symname} -90 -160 0 0 0.3 0.3 {}
T {@name} -90 135 0 0 0.3 0.3 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=clk dir=in}
L 4 -120 -100 -100 -100 {}
T {clk} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=d dir=in}
L 4 -120 -80 -100 -80 {}
T {d} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rst_int dir=in}
L 4 -120 -60 -100 -60 {}
T {rst_int} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=first dir=in}
L 4 -120 -40 -100 -40 {}
T {first} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=ph1 dir=out}
L 4 100 -100 120 -100 {}
T {ph1} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=ph1d dir=out}
L 4 100 -80 120 -80 {}
T {ph1d} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=ph1db dir=out}
L 4 100 -60 120 -60 {}
T {ph1db} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ph2 dir=out}
L 4 100 -40 120 -40 {}
T {ph2} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=selhi dir=out}
L 4 100 -20 120 -20 {}
T {selhi} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=selhib dir=out}
L 4 100 0 120 0 {}
T {selhib} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=sello dir=out}
L 4 100 20 120 20 {}
T {sello} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=sellob dir=out}
L 4 100 40 120 40 {}
T {sellob} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=join dir=out}
L 4 100 60 120 60 {}
T {join} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=joinb dir=out}
L 4 100 80 120 80 {}
T {joinb} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=rst dir=out}
L 4 100 100 120 100 {}
T {rst} 95 94 0 1 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDDA dir=inout}
L 4 0 -150 0 -130 {}
T {VDDA} 5 -148 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=VSSA dir=inout}
L 4 0 150 0 130 {}
T {VSSA} 5 136 0 0 0.2 0.2 {}
