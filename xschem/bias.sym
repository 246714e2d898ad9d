v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ibias dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=vbn dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=vbcn dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vbcp dir=out}
B 5 97.5 27.5 102.5 32.5 {name=vbcm dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {@symname} -75 -85 0 0 0.2 0.2 {}
T {@name} -75 65 0 0 0.2 0.2 {}
T {ibias} -75 -37 0 0 0.15 0.15 {}
T {vbn} 35 -37 0 0 0.15 0.15 {}
T {vbcn} 35 -17 0 0 0.15 0.15 {}
T {vbcp} 35 3 0 0 0.15 0.15 {}
T {vbcm} 35 23 0 0 0.15 0.15 {}
T {vdd} -17 -57 0 0 0.15 0.15 {}
T {vss} -17 43 0 0 0.15 0.15 {}
