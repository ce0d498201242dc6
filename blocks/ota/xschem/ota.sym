v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=inp dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inn dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vcm dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ibias dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=p1 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=p1b dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=p2 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=p2b dir=in}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 7 -120 -120 -100 -120 {}
T {inp} -95 -126 0 0 0.15 0.15 {}
L 7 -120 -100 -100 -100 {}
T {inn} -95 -106 0 0 0.15 0.15 {}
L 7 -120 -80 -100 -80 {}
T {vcm} -95 -86 0 0 0.15 0.15 {}
L 7 -120 -60 -100 -60 {}
T {ibias} -95 -66 0 0 0.15 0.15 {}
L 7 -120 -40 -100 -40 {}
T {p1} -95 -46 0 0 0.15 0.15 {}
L 7 -120 -20 -100 -20 {}
T {p1b} -95 -26 0 0 0.15 0.15 {}
L 7 -120 0 -100 0 {}
T {p2} -95 -6 0 0 0.15 0.15 {}
L 7 -120 20 -100 20 {}
T {p2b} -95 14 0 0 0.15 0.15 {}
L 7 100 -60 120 -60 {}
T {outp} 95 -66 0 1 0.15 0.15 {}
L 7 100 -20 120 -20 {}
T {outn} 95 -26 0 1 0.15 0.15 {}
L 7 100 20 120 20 {}
T {vdd} 95 14 0 1 0.15 0.15 {}
L 7 100 60 120 60 {}
T {vss} 95 54 0 1 0.15 0.15 {}
T {ota} -20 145 0 0 0.2 0.2 {}
T {@name} -20 -165 0 0 0.2 0.2 {}
