v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 -20 -100 -20 -80 {}
L 4 -20 80 -20 100 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=outp dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=outn dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=cmfb dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vbn dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vbcn dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=vbcp dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdd dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=vss dir=inout}
T {@symname} -75 -105 0 0 0.2 0.2 {}
T {@name} -75 85 0 0 0.2 0.2 {}
T {inp} -75 -57 0 0 0.15 0.15 {}
T {inn} -75 -37 0 0 0.15 0.15 {}
T {cmfb} -75 -17 0 0 0.15 0.15 {}
T {vbn} -75 3 0 0 0.15 0.15 {}
T {vbcn} -75 23 0 0 0.15 0.15 {}
T {vbcp} -75 43 0 0 0.15 0.15 {}
T {outp} 35 -57 0 0 0.15 0.15 {}
T {outn} 35 -37 0 0 0.15 0.15 {}
T {vdd} -17 -77 0 0 0.15 0.15 {}
T {vss} -17 63 0 0 0.15 0.15 {}
