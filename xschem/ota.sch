v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential current-mirror OTA, 60 uA tail, PMOS mirrors 3:4 into cascoded output branches of 40 uA} -800 -480 0 0 0.25 0.25 {}
T {Tail 60 uA: 12 units of the vbn diode, Vdsat 0.08 V for the 0.16 V left at ss_cold} 90 -20 0 0 0.25 0.25 {}
T {Input pair: W x L = 36 um2 for offset, near weak inversion (gm/Id 19 at ss 85 C) so the mirrors refer less offset} 290 180 0 0 0.25 0.25 {}
T {Mirror diodes: W x L traded between offset and the mirror pole, which sets the hold margin. A 3:4 ratio puts less gate on the mirror node than 1:2 for the same output current} 290 380 0 0 0.25 0.25 {}
T {Diode cascodes on vbcp hold each diode at the drain voltage of its mirror output, so the 3:4 ratio holds and the CMFB bias vbcm fits the sinks at every corner} 290 480 0 0 0.25 0.25 {}
T {3:4 mirror outputs: Vdsat 0.15 V at ss 85 C, which leaves the cascode enough of the 0.42 V PMOS stack for 70.6 dB} 290 580 0 0 0.25 0.25 {}
T {PMOS cascodes: wide for Vdsat 0.09 V at ss 85 C, L = 0.5 um for output resistance} 290 780 0 0 0.25 0.25 {}
T {NMOS cascodes: Vdsat 0.1 V at ss 85 C} 290 980 0 0 0.25 0.25 {}
T {Fixed sink part, 5 units on vbn (25 uA)} 290 1180 0 0 0.25 0.25 {}
T {CMFB sink part, 3 units (15 uA): its gates load the CMFB node, so most of the sink is fixed. Sinks are long for offset: 136 um2 a side} 290 1380 0 0 0.25 0.25 {}
T {Load 0.52 pF a side: sets the loop crossover below the mirror pole, for 5 degrees of hold margin at ss_cold with low R and C} 270 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT
W=102
L=2
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M1A
W=72
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 170 0 1 {name=l5 lab=mirror_a}
C {devices/lab_pin.sym} -180 230 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} -220 200 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} -180 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1B
W=72
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 lab=mirror_b}
C {devices/lab_pin.sym} 220 230 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 180 200 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=M3A
W=45
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -180 430 0 1 {name=l14 lab=diode_a}
C {devices/lab_pin.sym} -220 400 0 0 {name=l15 lab=mirror_a}
C {devices/lab_pin.sym} -180 400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M3B
W=45
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l18 lab=diode_b}
C {devices/lab_pin.sym} 180 400 0 0 {name=l19 lab=mirror_b}
C {devices/lab_pin.sym} 220 400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 500 0 0 {name=M4A
W=90
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 470 0 1 {name=l75 lab=diode_a}
C {devices/lab_pin.sym} -180 530 0 1 {name=l76 lab=mirror_a}
C {devices/lab_pin.sym} -220 500 0 0 {name=l77 lab=vbcp}
C {devices/lab_pin.sym} -180 500 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M4B
W=90
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 470 0 1 {name=l79 lab=diode_b}
C {devices/lab_pin.sym} 220 530 0 1 {name=l80 lab=mirror_b}
C {devices/lab_pin.sym} 180 500 0 0 {name=l81 lab=vbcp}
C {devices/lab_pin.sym} 220 500 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 600 0 0 {name=M5A
W=60
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 570 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -180 630 0 1 {name=l22 lab=source_n}
C {devices/lab_pin.sym} -220 600 0 0 {name=l23 lab=mirror_a}
C {devices/lab_pin.sym} -180 600 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M5B
W=60
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l26 lab=source_p}
C {devices/lab_pin.sym} 180 600 0 0 {name=l27 lab=mirror_b}
C {devices/lab_pin.sym} 220 600 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 800 0 0 {name=M6A
W=160
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 770 0 1 {name=l29 lab=source_n}
C {devices/lab_pin.sym} -180 830 0 1 {name=l30 lab=outn}
C {devices/lab_pin.sym} -220 800 0 0 {name=l31 lab=vbcp}
C {devices/lab_pin.sym} -180 800 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M6B
W=160
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l33 lab=source_p}
C {devices/lab_pin.sym} 220 830 0 1 {name=l34 lab=outp}
C {devices/lab_pin.sym} 180 800 0 0 {name=l35 lab=vbcp}
C {devices/lab_pin.sym} 220 800 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 1000 0 0 {name=M7A
W=80
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 970 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} -180 1030 0 1 {name=l38 lab=sink_n}
C {devices/lab_pin.sym} -220 1000 0 0 {name=l39 lab=vbcn}
C {devices/lab_pin.sym} -180 1000 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M7B
W=80
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 970 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l42 lab=sink_p}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l43 lab=vbcn}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 1200 0 0 {name=M8A
W=42.5
L=2
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 1170 0 1 {name=l45 lab=sink_n}
C {devices/lab_pin.sym} -180 1230 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} -220 1200 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} -180 1200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M8B
W=42.5
L=2
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l49 lab=sink_p}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 1400 0 0 {name=M9A
W=25.5
L=2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 1370 0 1 {name=l53 lab=sink_n}
C {devices/lab_pin.sym} -180 1430 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} -220 1400 0 0 {name=l55 lab=cmfb}
C {devices/lab_pin.sym} -180 1400 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M9B
W=25.5
L=2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l57 lab=sink_p}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l59 lab=cmfb}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1600 0 0 {name=CCA model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 1570 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} -200 1630 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=CCB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l63 lab=outp}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l64 lab=vss}
C {devices/ipin.sym} -800 -400 0 0 {name=p65 lab=inp}
C {devices/ipin.sym} -800 -380 0 0 {name=p66 lab=inn}
C {devices/opin.sym} -800 -360 0 0 {name=p67 lab=outp}
C {devices/opin.sym} -800 -340 0 0 {name=p68 lab=outn}
C {devices/ipin.sym} -800 -320 0 0 {name=p69 lab=cmfb}
C {devices/ipin.sym} -800 -300 0 0 {name=p70 lab=vbn}
C {devices/ipin.sym} -800 -280 0 0 {name=p71 lab=vbcn}
C {devices/ipin.sym} -800 -260 0 0 {name=p72 lab=vbcp}
C {devices/iopin.sym} -800 -240 0 0 {name=p73 lab=vdd}
C {devices/iopin.sym} -800 -220 0 0 {name=p74 lab=vss}
