v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 to M4: one shared tail, so the currents balance where inp = refp and inn = refn, whatever the gm} -40 820 0 0 0.25 0.25 {}
T {LVT so that the 0.75 V gate of refn at ss_cold still drives the pair in strong inversion} -40 845 0 0 0.25 0.25 {}
T {W L = 1.2 um2 gives about 9 mV of offset sigma. The gate charge kicks the 2 kOhm, 250 fF source and lifts the threshold by 12 to 18 mV, more with larger gates} -40 870 0 0 0.25 0.25 {}
T {Tail 4/0.15 decides in about 2 ns. A weaker tail keeps the pair in weak inversion longer and made the kick error larger} -40 790 0 0 0.25 0.25 {}
T {M6 to M9 at L = 0.5 um, because the short integration barely divides the latch offset} -40 160 0 0 0.25 0.25 {}
T {M10 to M13 precharge all four nodes, so no decision leaves a trace in the next} 120 140 0 0 0.25 0.25 {}
T {M14 to M17 switch low (strong nfet, weak pfet): both regen nodes dip to about 0.7 V together before one wins, and that dip must not set and reset the latch at once} 900 160 0 0 0.25 0.25 {}
T {NOR latch holds q while strobe is low and both regen nodes sit at vdd} 1320 160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 120 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 140 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 160 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -400 220 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -400 260 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=M1
W=2
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 530 0 1 {name=l1 lab=drain_left}
C {devices/lab_pin.sym} -20 560 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 590 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 560 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 560 0 0 {name=M3
W=2
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 530 0 1 {name=l5 lab=drain_left}
C {devices/lab_pin.sym} 140 560 0 0 {name=l6 lab=refn}
C {devices/lab_pin.sym} 180 590 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 180 560 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 560 0 0 {name=M2
W=2
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 530 0 1 {name=l9 lab=drain_right}
C {devices/lab_pin.sym} 460 560 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 500 590 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 500 560 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 560 0 0 {name=M4
W=2
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 530 0 1 {name=l13 lab=drain_right}
C {devices/lab_pin.sym} 620 560 0 0 {name=l14 lab=refp}
C {devices/lab_pin.sym} 660 590 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 660 560 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 720 0 0 {name=M5
W=4
L=0.15
nf=1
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
C {devices/lab_pin.sym} 340 690 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 300 720 0 0 {name=l18 lab=strobe}
C {devices/lab_pin.sym} 340 750 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 340 720 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M6
W=2
L=0.5
nf=1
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=regen_left}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=regen_right}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=drain_left}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M7
W=2
L=0.5
nf=1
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
C {devices/lab_pin.sym} 500 370 0 1 {name=l25 lab=regen_right}
C {devices/lab_pin.sym} 460 400 0 0 {name=l26 lab=regen_left}
C {devices/lab_pin.sym} 500 430 0 1 {name=l27 lab=drain_right}
C {devices/lab_pin.sym} 500 400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M8
W=2
L=0.5
nf=1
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l30 lab=regen_right}
C {devices/lab_pin.sym} 20 270 0 1 {name=l31 lab=regen_left}
C {devices/lab_pin.sym} 20 240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 240 0 0 {name=M9
W=2
L=0.5
nf=1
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
C {devices/lab_pin.sym} 500 210 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 460 240 0 0 {name=l34 lab=regen_left}
C {devices/lab_pin.sym} 500 270 0 1 {name=l35 lab=regen_right}
C {devices/lab_pin.sym} 500 240 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 240 0 0 {name=M10
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 180 210 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 140 240 0 0 {name=l38 lab=strobe}
C {devices/lab_pin.sym} 180 270 0 1 {name=l39 lab=regen_left}
C {devices/lab_pin.sym} 180 240 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 240 0 0 {name=M11
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 660 210 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 240 0 0 {name=l42 lab=strobe}
C {devices/lab_pin.sym} 660 270 0 1 {name=l43 lab=regen_right}
C {devices/lab_pin.sym} 660 240 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=M12
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 180 370 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 140 400 0 0 {name=l46 lab=strobe}
C {devices/lab_pin.sym} 180 430 0 1 {name=l47 lab=drain_left}
C {devices/lab_pin.sym} 180 400 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=M13
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 660 370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l50 lab=strobe}
C {devices/lab_pin.sym} 660 430 0 1 {name=l51 lab=drain_right}
C {devices/lab_pin.sym} 660 400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=M14
W=0.42
L=0.5
nf=1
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
C {devices/lab_pin.sym} 980 210 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 940 240 0 0 {name=l54 lab=regen_left}
C {devices/lab_pin.sym} 980 270 0 1 {name=l55 lab=decide_high}
C {devices/lab_pin.sym} 980 240 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=M15
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 980 370 0 1 {name=l57 lab=decide_high}
C {devices/lab_pin.sym} 940 400 0 0 {name=l58 lab=regen_left}
C {devices/lab_pin.sym} 980 430 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 980 400 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 240 0 0 {name=M16
W=0.42
L=0.5
nf=1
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
C {devices/lab_pin.sym} 1140 210 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l62 lab=regen_right}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l63 lab=decide_low}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 400 0 0 {name=M17
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1140 370 0 1 {name=l65 lab=decide_low}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l66 lab=regen_right}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 80 0 0 {name=M18
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1380 50 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1340 80 0 0 {name=l70 lab=decide_high}
C {devices/lab_pin.sym} 1380 110 0 1 {name=l71 lab=stack_left}
C {devices/lab_pin.sym} 1380 80 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=M19
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1380 210 0 1 {name=l73 lab=stack_left}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l74 lab=hold_q}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l75 lab=hold_qb}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=M20
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1380 370 0 1 {name=l77 lab=hold_qb}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l78 lab=decide_high}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 400 0 0 {name=M21
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1540 370 0 1 {name=l81 lab=hold_qb}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l82 lab=hold_q}
C {devices/lab_pin.sym} 1540 430 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1540 400 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 80 0 0 {name=M22
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1780 50 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1740 80 0 0 {name=l86 lab=decide_low}
C {devices/lab_pin.sym} 1780 110 0 1 {name=l87 lab=stack_right}
C {devices/lab_pin.sym} 1780 80 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 240 0 0 {name=M23
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1780 210 0 1 {name=l89 lab=stack_right}
C {devices/lab_pin.sym} 1740 240 0 0 {name=l90 lab=hold_qb}
C {devices/lab_pin.sym} 1780 270 0 1 {name=l91 lab=hold_q}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=M24
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1780 370 0 1 {name=l93 lab=hold_q}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l94 lab=decide_low}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=M25
W=0.5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1940 370 0 1 {name=l97 lab=hold_q}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l98 lab=hold_qb}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 240 0 0 {name=M26
W=2
L=0.15
nf=1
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
C {devices/lab_pin.sym} 2180 210 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2140 240 0 0 {name=l102 lab=hold_qb}
C {devices/lab_pin.sym} 2180 270 0 1 {name=l103 lab=q}
C {devices/lab_pin.sym} 2180 240 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 400 0 0 {name=M27
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 2180 370 0 1 {name=l105 lab=q}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l106 lab=hold_qb}
C {devices/lab_pin.sym} 2180 430 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2180 400 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 240 0 0 {name=M28
W=2
L=0.15
nf=1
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
C {devices/lab_pin.sym} 2340 210 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2300 240 0 0 {name=l110 lab=hold_q}
C {devices/lab_pin.sym} 2340 270 0 1 {name=l111 lab=qb}
C {devices/lab_pin.sym} 2340 240 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2320 400 0 0 {name=M29
W=1
L=0.15
nf=1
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
C {devices/lab_pin.sym} 2340 370 0 1 {name=l113 lab=qb}
C {devices/lab_pin.sym} 2300 400 0 0 {name=l114 lab=hold_q}
C {devices/lab_pin.sym} 2340 430 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2340 400 0 1 {name=l116 lab=vss}
