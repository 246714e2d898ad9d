v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {g from clkinv_1 and gb from clkbuf_2 on the same node cross within about 40 ps} -260 -330 0 0 0.3 0.3 {}
T {Each line drives two tgate gates and 15 fF of wire, 45 fF on g and 70 fF on gb} -260 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -160 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -140 0 0 {name=p2 lab=release}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=g}
C {devices/opin.sym} -400 -100 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p6 lab=vss}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=xgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=release}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 lab=off}
C {sky130_stdcells/clkinv_1.sym} 200 -60 0 0 {name=xg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -60 0 0 {name=l4 lab=off}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l5 lab=g}
C {sky130_stdcells/clkbuf_2.sym} 200 60 0 0 {name=xgb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 60 0 0 {name=l6 lab=off}
C {devices/lab_pin.sym} 240 60 0 1 {name=l7 lab=gb}
