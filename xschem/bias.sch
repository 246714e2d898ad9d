v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias from the 10 uA bench current: five 5 uA branches, 35 uA in all} -800 -480 0 0 0.25 0.25 {}
T {Input diode, two units of 5 uA} 90 -20 0 0 0.25 0.25 {}
T {Feeds the PMOS reference} 90 180 0 0 0.25 0.25 {}
T {PMOS reference diode, long for matching of the 5 uA copies} 390 180 0 0 0.25 0.25 {}
T {vbn: one unit of the tail and sinks (0.59 uA/um at L = 2 um)} 90 380 0 0 0.25 0.25 {}
T {Replica of M7 at 5 uA} 90 580 0 0 0.25 0.25 {}
T {About 45 kOhm: holds the sink drains near 0.25 V with little temperature drift} 70 680 0 0 0.25 0.25 {}
T {vbcm: one sink unit under a cascode replica, so the CMFB refresh level matches the sinks} 90 1080 0 0 0.25 0.25 {}
T {Sinks 5 uA from the vbcp stack} 90 1280 0 0 0.25 0.25 {}
T {Replica of M6 at 5 uA} 390 1180 0 0 0.25 0.25 {}
T {About 48 kOhm: about 0.27 V across the mirror outputs at ss 85 C, the rest of the 0.42 V stack for their cascodes. With low resistors at ff 85 C the mirror outputs get less, so the value balances those two crossings} 370 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0
W=17
L=2
nf=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB1
W=8.5
L=2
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=reference}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP0
W=4
L=2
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 230 0 1 {name=l10 lab=reference}
C {devices/lab_pin.sym} 280 200 0 0 {name=l11 lab=reference}
C {devices/lab_pin.sym} 320 200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MP1
W=4
L=2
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
C {devices/lab_pin.sym} 320 370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 320 430 0 1 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l15 lab=reference}
C {devices/lab_pin.sym} 320 400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MP2
W=4
L=2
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
C {devices/lab_pin.sym} 320 570 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 320 630 0 1 {name=l18 lab=vbcn}
C {devices/lab_pin.sym} 280 600 0 0 {name=l19 lab=reference}
C {devices/lab_pin.sym} 320 600 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MP3
W=4
L=2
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
C {devices/lab_pin.sym} 320 770 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 830 0 1 {name=l22 lab=vbcm}
C {devices/lab_pin.sym} 280 800 0 0 {name=l23 lab=reference}
C {devices/lab_pin.sym} 320 800 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB2
W=8.5
L=2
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB3
W=8.9
L=1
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 lab=vbcn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l30 lab=cascode_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l31 lab=vbcn}
C {devices/lab_pin.sym} 20 600 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 700 0 0 {name=RN
L=44
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l33 lab=cascode_n}
C {devices/lab_pin.sym} 0 730 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MB5
W=8.9
L=1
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l36 lab=vbcm}
C {devices/lab_pin.sym} 20 930 0 1 {name=l37 lab=replica_n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l38 lab=vbcn}
C {devices/lab_pin.sym} 20 900 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MB6
W=8.5
L=2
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l40 lab=replica_n}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l42 lab=vbcm}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MB7
W=8.5
L=2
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
C {devices/lab_pin.sym} 20 1270 0 1 {name=l44 lab=vbcp}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MP4
W=16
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
C {devices/lab_pin.sym} 320 1170 0 1 {name=l48 lab=cascode_p}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l49 lab=vbcp}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l50 lab=vbcp}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1050 0 0 {name=RP
L=47
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1020 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 300 1080 0 1 {name=l53 lab=cascode_p}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l54 lab=vss}
C {devices/iopin.sym} -800 -400 0 0 {name=p55 lab=ibias}
C {devices/opin.sym} -800 -380 0 0 {name=p56 lab=vbn}
C {devices/opin.sym} -800 -360 0 0 {name=p57 lab=vbcn}
C {devices/opin.sym} -800 -340 0 0 {name=p58 lab=vbcp}
C {devices/opin.sym} -800 -320 0 0 {name=p59 lab=vbcm}
C {devices/iopin.sym} -800 -300 0 0 {name=p60 lab=vdd}
C {devices/iopin.sym} -800 -280 0 0 {name=p61 lab=vss}
