v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -1400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -1400 -1380 0 0 {name=p2 lab=en_svcm1}
C {devices/ipin.sym} -1400 -1360 0 0 {name=p3 lab=en_svcm2}
C {devices/ipin.sym} -1400 -1340 0 0 {name=p4 lab=en_svcm3}
C {devices/ipin.sym} -1400 -1320 0 0 {name=p5 lab=en_svcm4}
C {devices/ipin.sym} -1400 -1300 0 0 {name=p6 lab=en_ssum1}
C {devices/ipin.sym} -1400 -1280 0 0 {name=p7 lab=en_ssum2}
C {devices/ipin.sym} -1400 -1260 0 0 {name=p8 lab=en_ssum3}
C {devices/ipin.sym} -1400 -1240 0 0 {name=p9 lab=en_ssum4}
C {devices/ipin.sym} -1400 -1220 0 0 {name=p10 lab=en_dout1}
C {devices/ipin.sym} -1400 -1200 0 0 {name=p11 lab=en_dout2}
C {devices/ipin.sym} -1400 -1180 0 0 {name=p12 lab=en_dout3}
C {devices/ipin.sym} -1400 -1160 0 0 {name=p13 lab=en_dout4}
C {devices/ipin.sym} -1400 -1140 0 0 {name=p14 lab=en_dhi1}
C {devices/ipin.sym} -1400 -1120 0 0 {name=p15 lab=en_dhi2}
C {devices/ipin.sym} -1400 -1100 0 0 {name=p16 lab=en_dhi3}
C {devices/ipin.sym} -1400 -1080 0 0 {name=p17 lab=en_dhi4}
C {devices/ipin.sym} -1400 -1060 0 0 {name=p18 lab=en_dcm1}
C {devices/ipin.sym} -1400 -1040 0 0 {name=p19 lab=en_dcm2}
C {devices/ipin.sym} -1400 -1020 0 0 {name=p20 lab=en_dcm3}
C {devices/ipin.sym} -1400 -1000 0 0 {name=p21 lab=en_dcm4}
C {devices/ipin.sym} -1400 -980 0 0 {name=p22 lab=en_dlo1}
C {devices/ipin.sym} -1400 -960 0 0 {name=p23 lab=en_dlo2}
C {devices/ipin.sym} -1400 -940 0 0 {name=p24 lab=en_dlo3}
C {devices/ipin.sym} -1400 -920 0 0 {name=p25 lab=en_dlo4}
C {devices/ipin.sym} -1400 -900 0 0 {name=p26 lab=en_din1}
C {devices/ipin.sym} -1400 -880 0 0 {name=p27 lab=en_din2}
C {devices/ipin.sym} -1400 -860 0 0 {name=p28 lab=en_rout}
C {devices/ipin.sym} -1400 -840 0 0 {name=p29 lab=en_rsum}
C {devices/ipin.sym} -1400 -820 0 0 {name=p30 lab=en_strobe}
C {devices/opin.sym} -1400 -800 0 0 {name=p31 lab=g_svcm1}
C {devices/opin.sym} -1400 -780 0 0 {name=p32 lab=gb_svcm1}
C {devices/opin.sym} -1400 -760 0 0 {name=p33 lab=g_svcm2}
C {devices/opin.sym} -1400 -740 0 0 {name=p34 lab=gb_svcm2}
C {devices/opin.sym} -1400 -720 0 0 {name=p35 lab=g_svcm3}
C {devices/opin.sym} -1400 -700 0 0 {name=p36 lab=gb_svcm3}
C {devices/opin.sym} -1400 -680 0 0 {name=p37 lab=g_svcm4}
C {devices/opin.sym} -1400 -660 0 0 {name=p38 lab=gb_svcm4}
C {devices/opin.sym} -1400 -640 0 0 {name=p39 lab=g_ssum1}
C {devices/opin.sym} -1400 -620 0 0 {name=p40 lab=gb_ssum1}
C {devices/opin.sym} -1400 -600 0 0 {name=p41 lab=g_ssum2}
C {devices/opin.sym} -1400 -580 0 0 {name=p42 lab=gb_ssum2}
C {devices/opin.sym} -1400 -560 0 0 {name=p43 lab=g_ssum3}
C {devices/opin.sym} -1400 -540 0 0 {name=p44 lab=gb_ssum3}
C {devices/opin.sym} -1400 -520 0 0 {name=p45 lab=g_ssum4}
C {devices/opin.sym} -1400 -500 0 0 {name=p46 lab=gb_ssum4}
C {devices/opin.sym} -1400 -480 0 0 {name=p47 lab=g_dout1}
C {devices/opin.sym} -1400 -460 0 0 {name=p48 lab=gb_dout1}
C {devices/opin.sym} -1400 -440 0 0 {name=p49 lab=g_dout2}
C {devices/opin.sym} -1400 -420 0 0 {name=p50 lab=gb_dout2}
C {devices/opin.sym} -1400 -400 0 0 {name=p51 lab=g_dout3}
C {devices/opin.sym} -1400 -380 0 0 {name=p52 lab=gb_dout3}
C {devices/opin.sym} -1400 -360 0 0 {name=p53 lab=g_dout4}
C {devices/opin.sym} -1400 -340 0 0 {name=p54 lab=gb_dout4}
C {devices/opin.sym} -1400 -320 0 0 {name=p55 lab=g_dhi1}
C {devices/opin.sym} -1400 -300 0 0 {name=p56 lab=gb_dhi1}
C {devices/opin.sym} -1400 -280 0 0 {name=p57 lab=g_dhi2}
C {devices/opin.sym} -1400 -260 0 0 {name=p58 lab=gb_dhi2}
C {devices/opin.sym} -1400 -240 0 0 {name=p59 lab=g_dhi3}
C {devices/opin.sym} -1400 -220 0 0 {name=p60 lab=gb_dhi3}
C {devices/opin.sym} -1400 -200 0 0 {name=p61 lab=g_dhi4}
C {devices/opin.sym} -1400 -180 0 0 {name=p62 lab=gb_dhi4}
C {devices/opin.sym} -1400 -160 0 0 {name=p63 lab=g_dcm1}
C {devices/opin.sym} -1400 -140 0 0 {name=p64 lab=gb_dcm1}
C {devices/opin.sym} -1400 -120 0 0 {name=p65 lab=g_dcm2}
C {devices/opin.sym} -1400 -100 0 0 {name=p66 lab=gb_dcm2}
C {devices/opin.sym} -1400 -80 0 0 {name=p67 lab=g_dcm3}
C {devices/opin.sym} -1400 -60 0 0 {name=p68 lab=gb_dcm3}
C {devices/opin.sym} -1400 -40 0 0 {name=p69 lab=g_dcm4}
C {devices/opin.sym} -1400 -20 0 0 {name=p70 lab=gb_dcm4}
C {devices/opin.sym} -1400 0 0 0 {name=p71 lab=g_dlo1}
C {devices/opin.sym} -1400 20 0 0 {name=p72 lab=gb_dlo1}
C {devices/opin.sym} -1400 40 0 0 {name=p73 lab=g_dlo2}
C {devices/opin.sym} -1400 60 0 0 {name=p74 lab=gb_dlo2}
C {devices/opin.sym} -1400 80 0 0 {name=p75 lab=g_dlo3}
C {devices/opin.sym} -1400 100 0 0 {name=p76 lab=gb_dlo3}
C {devices/opin.sym} -1400 120 0 0 {name=p77 lab=g_dlo4}
C {devices/opin.sym} -1400 140 0 0 {name=p78 lab=gb_dlo4}
C {devices/opin.sym} -1400 160 0 0 {name=p79 lab=g_din1}
C {devices/opin.sym} -1400 180 0 0 {name=p80 lab=gb_din1}
C {devices/opin.sym} -1400 200 0 0 {name=p81 lab=g_din2}
C {devices/opin.sym} -1400 220 0 0 {name=p82 lab=gb_din2}
C {devices/opin.sym} -1400 240 0 0 {name=p83 lab=g_rout}
C {devices/opin.sym} -1400 260 0 0 {name=p84 lab=gb_rout}
C {devices/opin.sym} -1400 280 0 0 {name=p85 lab=g_rsum}
C {devices/opin.sym} -1400 300 0 0 {name=p86 lab=gb_rsum}
C {devices/opin.sym} -1400 320 0 0 {name=p87 lab=strobe}
C {devices/opin.sym} -1400 340 0 0 {name=p88 lab=cmfb_p1}
C {devices/opin.sym} -1400 360 0 0 {name=p89 lab=cmfb_p1b}
C {devices/opin.sym} -1400 380 0 0 {name=p90 lab=cmfb_p2}
C {devices/opin.sym} -1400 400 0 0 {name=p91 lab=cmfb_p2b}
C {devices/opin.sym} -1400 420 0 0 {name=p92 lab=clk_seq}
C {devices/iopin.sym} -1400 440 0 0 {name=p93 lab=vdd}
C {devices/iopin.sym} -1400 460 0 0 {name=p94 lab=vss}
T {Steps 2 and 3 are one clkdlybuf4s50 apart, 0.3 ns at ff_hot} -960 -1400 0 0 0.3 0.3 {}
C {sky130_stdcells/clkbuf_2.sym} -900 -1300 0 0 {name=xck VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -940 -1300 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -860 -1300 0 1 {name=l2 lab=ck}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -900 -1200 0 0 {name=xstep2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -940 -1200 0 0 {name=l3 lab=ck}
C {devices/lab_pin.sym} -860 -1200 0 1 {name=l4 lab=step2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -900 -1100 0 0 {name=xstep3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -940 -1100 0 0 {name=l5 lab=step2}
C {devices/lab_pin.sym} -860 -1100 0 1 {name=l6 lab=step3}
T {clk_seq follows step 3, so the sequencer moves the enables inside the window} -960 -1040 0 0 0.3 0.3 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} -900 -1000 0 0 {name=xstep4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -940 -1000 0 0 {name=l7 lab=step3}
C {devices/lab_pin.sym} -860 -1000 0 1 {name=l8 lab=step4}
C {sky130_stdcells/buf_2.sym} -900 -900 0 0 {name=xseq VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -940 -900 0 0 {name=l9 lab=step4}
C {devices/lab_pin.sym} -860 -900 0 1 {name=l10 lab=clk_seq}
T {Window end: clk_seq through an RC into an inverter, one smooth ramp timed from the sequencer's own clock. Sized at ff, -20 C, 1.9 V, where an enable launched 3 ns after clk_seq must still settle 1 ns before any switch closes} -560 -1460 0 0 0.3 0.3 {}
T {The ramp rises with clk_seq: the inverter's threshold drops at the slow corners, where it then ends the window relatively early and the strobe, on the falling ramp, relatively late. The RC alone spreads 1.8 to 1 over the corners} -560 -1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -380 -1300 0 0 {name=RW
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -380 -1330 0 1 {name=l95 lab=clk_seq}
C {devices/lab_pin.sym} -380 -1270 0 1 {name=l96 lab=rc}
C {devices/lab_pin.sym} -400 -1300 0 0 {name=l97 lab=vss}
T {about 45 kOhm} -370 -1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -1300 0 0 {name=CW model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -1330 0 1 {name=l98 lab=rc}
C {devices/lab_pin.sym} -300 -1270 0 1 {name=l99 lab=vss}
T {about 210 fF} -290 -1320 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} -500 -1250 0 0 {name=xwe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -540 -1250 0 0 {name=l100 lab=rc}
C {devices/lab_pin.sym} -460 -1250 0 1 {name=l101 lab=endb}
C {sky130_stdcells/inv_1.sym} -500 -1200 0 0 {name=xwin VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -540 -1200 0 0 {name=l13 lab=endb}
C {devices/lab_pin.sym} -460 -1200 0 1 {name=l14 lab=window_end}
T {Each release is low from its step to the window end} -160 -1400 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_2.sym} -100 -1300 0 0 {name=xrelease1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 -1320 0 0 {name=l15 lab=ck}
C {devices/lab_pin.sym} -160 -1280 0 0 {name=l16 lab=endb}
C {devices/lab_pin.sym} -40 -1300 0 1 {name=l17 lab=release1}
C {sky130_stdcells/nand2_2.sym} -100 -1200 0 0 {name=xrelease2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 -1220 0 0 {name=l18 lab=step2}
C {devices/lab_pin.sym} -160 -1180 0 0 {name=l19 lab=endb}
C {devices/lab_pin.sym} -40 -1200 0 1 {name=l20 lab=release2}
T {release3 drives nineteen channels} -160 -1140 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_4.sym} -100 -1100 0 0 {name=xrelease3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 -1120 0 0 {name=l21 lab=step3}
C {devices/lab_pin.sym} -160 -1080 0 0 {name=l22 lab=endb}
C {devices/lab_pin.sym} -40 -1100 0 1 {name=l23 lab=release3}
T {One channel a switch function: svcm on release1, ssum and rsum on release2, the rest on release3} 240 -1400 0 0 0.3 0.3 {}
C {phasegen_channel.sym} 300 -1300 0 0 {name=xchannel[27:0]}
C {devices/lab_pin.sym} 240 -1320 0 0 {name=l24 lab=en_svcm1,en_svcm2,en_svcm3,en_svcm4,en_ssum1,en_ssum2,en_ssum3,en_ssum4,en_dout1,en_dout2,en_dout3,en_dout4,en_dhi1,en_dhi2,en_dhi3,en_dhi4,en_dcm1,en_dcm2,en_dcm3,en_dcm4,en_dlo1,en_dlo2,en_dlo3,en_dlo4,en_din1,en_din2,en_rout,en_rsum}
C {devices/lab_pin.sym} 240 -1280 0 0 {name=l25 lab=release1,release1,release1,release1,release2,release2,release2,release2,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release3,release2}
C {devices/lab_pin.sym} 360 -1320 0 1 {name=l26 lab=g_svcm1,g_svcm2,g_svcm3,g_svcm4,g_ssum1,g_ssum2,g_ssum3,g_ssum4,g_dout1,g_dout2,g_dout3,g_dout4,g_dhi1,g_dhi2,g_dhi3,g_dhi4,g_dcm1,g_dcm2,g_dcm3,g_dcm4,g_dlo1,g_dlo2,g_dlo3,g_dlo4,g_din1,g_din2,g_rout,g_rsum}
C {devices/lab_pin.sym} 360 -1280 0 1 {name=l27 lab=gb_svcm1,gb_svcm2,gb_svcm3,gb_svcm4,gb_ssum1,gb_ssum2,gb_ssum3,gb_ssum4,gb_dout1,gb_dout2,gb_dout3,gb_dout4,gb_dhi1,gb_dhi2,gb_dhi3,gb_dhi4,gb_dcm1,gb_dcm2,gb_dcm3,gb_dcm4,gb_dlo1,gb_dlo2,gb_dlo3,gb_dlo4,gb_din1,gb_din2,gb_rout,gb_rsum}
C {devices/lab_pin.sym} 300 -1340 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 300 -1260 0 0 {name=l29 lab=vss}
T {Strobe from the falling clk edge to the window end that follows it, when the enable says so. The comparators reset mid-period, so their kickback settles before the next sampling edge} 240 -1100 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 300 -1000 0 0 {name=xstrobe_off VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -1000 0 0 {name=l30 lab=en_strobe}
C {devices/lab_pin.sym} 340 -1000 0 1 {name=l31 lab=strobe_off}
C {sky130_stdcells/nor3_2.sym} 300 -900 0 0 {name=xstrobe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -940 0 0 {name=l32 lab=ck}
C {devices/lab_pin.sym} 240 -900 0 0 {name=l33 lab=strobe_off}
C {devices/lab_pin.sym} 240 -860 0 0 {name=l102 lab=end_fast}
C {devices/lab_pin.sym} 360 -900 0 1 {name=l34 lab=strobe}
T {The strobe must end on a sharp edge: ended straight from the slow ramp of endb, it took over 1 ns to fall, and the comparators' output latches followed their reset and lost the decision. This NOR latch turns the ramp into one fast edge, set by endb and cleared by ck} 640 -1100 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 700 -1000 0 0 {name=xend_fast VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 -1020 0 0 {name=l103 lab=ck}
C {devices/lab_pin.sym} 640 -980 0 0 {name=l104 lab=end_rest}
C {devices/lab_pin.sym} 760 -1000 0 1 {name=l105 lab=end_fast}
C {sky130_stdcells/nor2_1.sym} 700 -900 0 0 {name=xend_rest VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 -920 0 0 {name=l106 lab=endb}
C {devices/lab_pin.sym} 640 -880 0 0 {name=l107 lab=end_fast}
C {devices/lab_pin.sym} 760 -900 0 1 {name=l108 lab=end_rest}
T {CMFB phases: p1 from the window end to the falling edge, p2 from the window end after the falling edge to the rising edge} 240 -800 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 300 -700 0 0 {name=xp1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -720 0 0 {name=l35 lab=ck}
C {devices/lab_pin.sym} 240 -680 0 0 {name=l36 lab=window_end}
C {devices/lab_pin.sym} 360 -700 0 1 {name=l37 lab=cmfb_p1b}
C {sky130_stdcells/inv_1.sym} 300 -600 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -600 0 0 {name=l38 lab=cmfb_p1b}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l39 lab=cmfb_p1}
C {sky130_stdcells/nor2_1.sym} 300 -500 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -520 0 0 {name=l40 lab=ck}
C {devices/lab_pin.sym} 240 -480 0 0 {name=l41 lab=window_end}
C {devices/lab_pin.sym} 360 -500 0 1 {name=l42 lab=cmfb_p2}
C {sky130_stdcells/inv_1.sym} 300 -400 0 0 {name=xp2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -400 0 0 {name=l43 lab=cmfb_p2}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l44 lab=cmfb_p2b}
