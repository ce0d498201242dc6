v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units wu=@wu wn=@wn wp=@wp ngn=@ngn ngp=@ngp lsw=@lsw"
template="name=x1 units=16 wu=4e-6 wn=12e-6 wp=24e-6 ngn=6 ngp=12 lsw=0.13e-6"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
L 7 -100 -80 -80 -80 {}
T {inp} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
L 7 -100 -60 -80 -60 {}
T {inn} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vcm dir=inout}
L 7 -100 -40 -80 -40 {}
T {vcm} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=p1 dir=in}
L 7 -100 -20 -80 -20 {}
T {p1} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=p1b dir=in}
L 7 -100 0 -80 0 {}
T {p1b} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=p1e dir=in}
L 7 -100 20 -80 20 {}
T {p1e} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p1eb dir=in}
L 7 -100 40 -80 40 {}
T {p1eb} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=p2 dir=in}
L 7 -100 60 -80 60 {}
T {p2} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p2b dir=in}
L 7 -100 80 -80 80 {}
T {p2b} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=outp dir=inout}
L 7 80 -80 100 -80 {}
T {outp} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=inout}
L 7 80 -60 100 -60 {}
T {outn} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vdd dir=inout}
L 7 80 -40 100 -40 {}
T {vdd} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout}
L 7 80 -20 100 -20 {}
T {vss} 75 -26 0 1 0.15 0.15 {}
T {tap x@units} -30 105 0 0 0.2 0.2 {}
T {@name} -30 -125 0 0 0.2 0.2 {}
