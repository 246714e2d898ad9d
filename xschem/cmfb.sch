v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB: refresh capacitors take (vcm, vbcm) on p1 and join the sense capacitors on p2} -800 -480 0 0 0.25 0.25 {}
T {Sense 100 fF a side} 270 -20 0 0 0.25 0.25 {}
T {Refresh 66 fF: with the sink gates on the CMFB node the error falls by about 0.88 every period} 270 180 0 0 0.25 0.25 {}
T {Minimum LVT switches: a refresh capacitor only needs 100 kOhm in 40 ns, and small channels keep the injected charge, which shifts the output CM by q/Cr, near 0.1 fC} 90 380 0 0 0.25 0.25 {}
T {Switches on the gate side are NMOS alone: near vbcm (0.6 V) a PMOS half hardly conducts, and its channel charge did not cancel that of the NMOS, which moved the output CM at the hold by up to 18 mV at ff_hot} 90 410 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=cmfb}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l3 lab=cmfb}
C {devices/lab_pin.sym} 200 30 0 1 {name=l4 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CRP model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l5 lab=share_gate_p}
C {devices/lab_pin.sym} 0 230 0 1 {name=l6 lab=share_out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CRN model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l7 lab=share_gate_n}
C {devices/lab_pin.sym} 200 230 0 1 {name=l8 lab=share_out_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNOP1
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=share_out_p}
C {devices/lab_pin.sym} 20 430 0 1 {name=l10 lab=vcm}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MPOP1
W=0.42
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
C {devices/lab_pin.sym} 320 370 0 1 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 320 430 0 1 {name=l14 lab=share_out_p}
C {devices/lab_pin.sym} 280 400 0 0 {name=l15 lab=p1b}
C {devices/lab_pin.sym} 320 400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 550 0 0 {name=MNGP1
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 520 0 1 {name=l17 lab=share_gate_p}
C {devices/lab_pin.sym} 20 580 0 1 {name=l18 lab=vbcm}
C {devices/lab_pin.sym} -20 550 0 0 {name=l19 lab=p1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MNON1
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l25 lab=share_out_n}
C {devices/lab_pin.sym} 20 730 0 1 {name=l26 lab=vcm}
C {devices/lab_pin.sym} -20 700 0 0 {name=l27 lab=p1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 700 0 0 {name=MPON1
W=0.42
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
C {devices/lab_pin.sym} 320 670 0 1 {name=l29 lab=vcm}
C {devices/lab_pin.sym} 320 730 0 1 {name=l30 lab=share_out_n}
C {devices/lab_pin.sym} 280 700 0 0 {name=l31 lab=p1b}
C {devices/lab_pin.sym} 320 700 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 850 0 0 {name=MNGN1
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 820 0 1 {name=l33 lab=share_gate_n}
C {devices/lab_pin.sym} 20 880 0 1 {name=l34 lab=vbcm}
C {devices/lab_pin.sym} -20 850 0 0 {name=l35 lab=p1}
C {devices/lab_pin.sym} 20 850 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MNOP2
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l41 lab=share_out_p}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l42 lab=outp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l43 lab=p2}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=MPOP2
W=0.42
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
C {devices/lab_pin.sym} 320 970 0 1 {name=l45 lab=outp}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l46 lab=share_out_p}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l47 lab=p2b}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1150 0 0 {name=MNGP2
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 1120 0 1 {name=l49 lab=share_gate_p}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l50 lab=cmfb}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l51 lab=p2}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MNON2
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 1270 0 1 {name=l57 lab=share_out_n}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l58 lab=outn}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l59 lab=p2}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1300 0 0 {name=MPON2
W=0.42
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
C {devices/lab_pin.sym} 320 1270 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l62 lab=share_out_n}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l63 lab=p2b}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1450 0 0 {name=MNGN2
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 20 1420 0 1 {name=l65 lab=share_gate_n}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l66 lab=cmfb}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l67 lab=p2}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l68 lab=vss}
C {devices/ipin.sym} -800 -400 0 0 {name=p73 lab=outp}
C {devices/ipin.sym} -800 -380 0 0 {name=p74 lab=outn}
C {devices/opin.sym} -800 -360 0 0 {name=p75 lab=cmfb}
C {devices/ipin.sym} -800 -340 0 0 {name=p76 lab=vcm}
C {devices/ipin.sym} -800 -320 0 0 {name=p77 lab=vbcm}
C {devices/ipin.sym} -800 -300 0 0 {name=p78 lab=p1}
C {devices/ipin.sym} -800 -280 0 0 {name=p79 lab=p1b}
C {devices/ipin.sym} -800 -260 0 0 {name=p80 lab=p2}
C {devices/ipin.sym} -800 -240 0 0 {name=p81 lab=p2b}
C {devices/iopin.sym} -800 -220 0 0 {name=p82 lab=vdd}
C {devices/iopin.sym} -800 -200 0 0 {name=p83 lab=vss}
