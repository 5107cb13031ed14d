v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -150 100 -150 {}
L 4 -100 150 100 150 {}
L 4 -100 -150 -100 150 {}
L 4 100 -150 100 150 {}
T {@symname} -90 -180 0 0 0.3 0.3 {}
T {@name} -90 155 0 0 0.3 0.3 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=INP dir=in}
L 4 -120 -120 -100 -120 {}
T {INP} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=INN dir=in}
L 4 -120 -100 -100 -100 {}
T {INN} -95 -106 0 0 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=IP dir=inout}
L 4 100 -120 120 -120 {}
T {IP} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=IN dir=inout}
L 4 100 -100 120 -100 {}
T {IN} 95 -106 0 1 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ph1 dir=in}
L 4 -120 -80 -100 -80 {}
T {ph1} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ph1d dir=in}
L 4 -120 -60 -100 -60 {}
T {ph1d} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ph1db dir=in}
L 4 -120 -40 -100 -40 {}
T {ph1db} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ph2 dir=in}
L 4 -120 -20 -100 -20 {}
T {ph2} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=selhi dir=in}
L 4 -120 0 -100 0 {}
T {selhi} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=selhib dir=in}
L 4 -120 20 -100 20 {}
T {selhib} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=sello dir=in}
L 4 -120 40 -100 40 {}
T {sello} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=sellob dir=in}
L 4 -120 60 -100 60 {}
T {sellob} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=join dir=in}
L 4 -120 80 -100 80 {}
T {join} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=joinb dir=in}
L 4 -120 100 -100 100 {}
T {joinb} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=rst dir=in}
L 4 -120 120 -100 120 {}
T {rst} -95 114 0 0 0.2 0.2 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDDA dir=inout}
L 4 0 -170 0 -150 {}
T {VDDA} 5 -168 0 0 0.2 0.2 {}
B 5 -2.5 167.5 2.5 172.5 {name=VSSA dir=inout}
L 4 0 170 0 150 {}
T {VSSA} 5 156 0 0 0.2 0.2 {}
