v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 50 -60 50 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -60 40 -50 50 {}
L 4 -50 50 -60 60 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=inp dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inn dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=refp dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=refn dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=strobe dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=q dir=out}
B 5 77.5 27.5 82.5 32.5 {name=qb dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} -55 -95 0 0 0.2 0.2 {}
T {@name} 10 75 0 0 0.2 0.2 {}
T {inp} -55 -57 0 0 0.15 0.15 {}
T {inn} -55 -37 0 0 0.15 0.15 {}
T {refp} -55 -17 0 0 0.15 0.15 {}
T {refn} -55 3 0 0 0.15 0.15 {}
T {strobe} -45 43 0 0 0.15 0.15 {}
T {q} 45 -37 0 0 0.15 0.15 {}
T {qb} 40 23 0 0 0.15 0.15 {}
T {vdd} 5 -67 0 0 0.15 0.15 {}
T {vss} 5 55 0 0 0.15 0.15 {}
