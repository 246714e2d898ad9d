v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LVT halves so that the gate conducts at vcm at ss_cold (1.7 V, -20 C)} -260 -230 0 0 0.3 0.3 {}
T {L = 0.35 um to keep leakage off the held plates} -260 -200 0 0 0.3 0.3 {}
T {Ron at most 1.74 kOhm over vcm +- 0.45 V at ss_cold, 1.41 kOhm at ss 85 C 1.7 V} -260 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -240 -80 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -240 -60 0 0 {name=p3 lab=g}
C {devices/ipin.sym} -240 -40 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -240 -20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -240 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=4
L=0.35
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=gb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
