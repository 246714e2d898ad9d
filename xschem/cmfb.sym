v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 80 -70 100 -70 {}
L 4 -20 -120 -20 -100 {}
L 4 -20 100 -20 120 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=outp dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=outn dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=cmfb dir=out}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcm dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbcm dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=p1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=p1b dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=p2 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=p2b dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=vss dir=inout}
T {@symname} -75 -125 0 0 0.2 0.2 {}
T {@name} -75 105 0 0 0.2 0.2 {}
T {outp} -75 -77 0 0 0.15 0.15 {}
T {outn} -75 -57 0 0 0.15 0.15 {}
T {vcm} -75 -37 0 0 0.15 0.15 {}
T {vbcm} -75 -17 0 0 0.15 0.15 {}
T {p1} -75 3 0 0 0.15 0.15 {}
T {p1b} -75 23 0 0 0.15 0.15 {}
T {p2} -75 43 0 0 0.15 0.15 {}
T {p2b} -75 63 0 0 0.15 0.15 {}
T {cmfb} 35 -77 0 0 0.15 0.15 {}
T {vdd} -17 -97 0 0 0.15 0.15 {}
T {vss} -17 83 0 0 0.15 0.15 {}
