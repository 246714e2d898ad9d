v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 1280 {}
L 4 100 1280 -100 1280 {}
L 4 -100 1280 -100 -20 {}
L 4 -120 0 -100 0 {}
T {clk} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {en_svcm1} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {en_svcm2} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {en_svcm3} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {en_svcm4} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {en_ssum1} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {en_ssum2} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
T {en_ssum3} -95 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
T {en_ssum4} -95 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
T {en_dout1} -95 174 0 0 0.15 0.15 {}
L 4 -120 200 -100 200 {}
T {en_dout2} -95 194 0 0 0.15 0.15 {}
L 4 -120 220 -100 220 {}
T {en_dout3} -95 214 0 0 0.15 0.15 {}
L 4 -120 240 -100 240 {}
T {en_dout4} -95 234 0 0 0.15 0.15 {}
L 4 -120 260 -100 260 {}
T {en_dhi1} -95 254 0 0 0.15 0.15 {}
L 4 -120 280 -100 280 {}
T {en_dhi2} -95 274 0 0 0.15 0.15 {}
L 4 -120 300 -100 300 {}
T {en_dhi3} -95 294 0 0 0.15 0.15 {}
L 4 -120 320 -100 320 {}
T {en_dhi4} -95 314 0 0 0.15 0.15 {}
L 4 -120 340 -100 340 {}
T {en_dcm1} -95 334 0 0 0.15 0.15 {}
L 4 -120 360 -100 360 {}
T {en_dcm2} -95 354 0 0 0.15 0.15 {}
L 4 -120 380 -100 380 {}
T {en_dcm3} -95 374 0 0 0.15 0.15 {}
L 4 -120 400 -100 400 {}
T {en_dcm4} -95 394 0 0 0.15 0.15 {}
L 4 -120 420 -100 420 {}
T {en_dlo1} -95 414 0 0 0.15 0.15 {}
L 4 -120 440 -100 440 {}
T {en_dlo2} -95 434 0 0 0.15 0.15 {}
L 4 -120 460 -100 460 {}
T {en_dlo3} -95 454 0 0 0.15 0.15 {}
L 4 -120 480 -100 480 {}
T {en_dlo4} -95 474 0 0 0.15 0.15 {}
L 4 -120 500 -100 500 {}
T {en_din1} -95 494 0 0 0.15 0.15 {}
L 4 -120 520 -100 520 {}
T {en_din2} -95 514 0 0 0.15 0.15 {}
L 4 -120 540 -100 540 {}
T {en_rout} -95 534 0 0 0.15 0.15 {}
L 4 -120 560 -100 560 {}
T {en_rsum} -95 554 0 0 0.15 0.15 {}
L 4 -120 580 -100 580 {}
T {en_strobe} -95 574 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
T {g_svcm1} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
T {gb_svcm1} 95 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
T {g_svcm2} 95 34 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
T {gb_svcm2} 95 54 0 1 0.15 0.15 {}
L 4 100 80 120 80 {}
T {g_svcm3} 95 74 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
T {gb_svcm3} 95 94 0 1 0.15 0.15 {}
L 4 100 120 120 120 {}
T {g_svcm4} 95 114 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
T {gb_svcm4} 95 134 0 1 0.15 0.15 {}
L 4 100 160 120 160 {}
T {g_ssum1} 95 154 0 1 0.15 0.15 {}
L 4 100 180 120 180 {}
T {gb_ssum1} 95 174 0 1 0.15 0.15 {}
L 4 100 200 120 200 {}
T {g_ssum2} 95 194 0 1 0.15 0.15 {}
L 4 100 220 120 220 {}
T {gb_ssum2} 95 214 0 1 0.15 0.15 {}
L 4 100 240 120 240 {}
T {g_ssum3} 95 234 0 1 0.15 0.15 {}
L 4 100 260 120 260 {}
T {gb_ssum3} 95 254 0 1 0.15 0.15 {}
L 4 100 280 120 280 {}
T {g_ssum4} 95 274 0 1 0.15 0.15 {}
L 4 100 300 120 300 {}
T {gb_ssum4} 95 294 0 1 0.15 0.15 {}
L 4 100 320 120 320 {}
T {g_dout1} 95 314 0 1 0.15 0.15 {}
L 4 100 340 120 340 {}
T {gb_dout1} 95 334 0 1 0.15 0.15 {}
L 4 100 360 120 360 {}
T {g_dout2} 95 354 0 1 0.15 0.15 {}
L 4 100 380 120 380 {}
T {gb_dout2} 95 374 0 1 0.15 0.15 {}
L 4 100 400 120 400 {}
T {g_dout3} 95 394 0 1 0.15 0.15 {}
L 4 100 420 120 420 {}
T {gb_dout3} 95 414 0 1 0.15 0.15 {}
L 4 100 440 120 440 {}
T {g_dout4} 95 434 0 1 0.15 0.15 {}
L 4 100 460 120 460 {}
T {gb_dout4} 95 454 0 1 0.15 0.15 {}
L 4 100 480 120 480 {}
T {g_dhi1} 95 474 0 1 0.15 0.15 {}
L 4 100 500 120 500 {}
T {gb_dhi1} 95 494 0 1 0.15 0.15 {}
L 4 100 520 120 520 {}
T {g_dhi2} 95 514 0 1 0.15 0.15 {}
L 4 100 540 120 540 {}
T {gb_dhi2} 95 534 0 1 0.15 0.15 {}
L 4 100 560 120 560 {}
T {g_dhi3} 95 554 0 1 0.15 0.15 {}
L 4 100 580 120 580 {}
T {gb_dhi3} 95 574 0 1 0.15 0.15 {}
L 4 100 600 120 600 {}
T {g_dhi4} 95 594 0 1 0.15 0.15 {}
L 4 100 620 120 620 {}
T {gb_dhi4} 95 614 0 1 0.15 0.15 {}
L 4 100 640 120 640 {}
T {g_dcm1} 95 634 0 1 0.15 0.15 {}
L 4 100 660 120 660 {}
T {gb_dcm1} 95 654 0 1 0.15 0.15 {}
L 4 100 680 120 680 {}
T {g_dcm2} 95 674 0 1 0.15 0.15 {}
L 4 100 700 120 700 {}
T {gb_dcm2} 95 694 0 1 0.15 0.15 {}
L 4 100 720 120 720 {}
T {g_dcm3} 95 714 0 1 0.15 0.15 {}
L 4 100 740 120 740 {}
T {gb_dcm3} 95 734 0 1 0.15 0.15 {}
L 4 100 760 120 760 {}
T {g_dcm4} 95 754 0 1 0.15 0.15 {}
L 4 100 780 120 780 {}
T {gb_dcm4} 95 774 0 1 0.15 0.15 {}
L 4 100 800 120 800 {}
T {g_dlo1} 95 794 0 1 0.15 0.15 {}
L 4 100 820 120 820 {}
T {gb_dlo1} 95 814 0 1 0.15 0.15 {}
L 4 100 840 120 840 {}
T {g_dlo2} 95 834 0 1 0.15 0.15 {}
L 4 100 860 120 860 {}
T {gb_dlo2} 95 854 0 1 0.15 0.15 {}
L 4 100 880 120 880 {}
T {g_dlo3} 95 874 0 1 0.15 0.15 {}
L 4 100 900 120 900 {}
T {gb_dlo3} 95 894 0 1 0.15 0.15 {}
L 4 100 920 120 920 {}
T {g_dlo4} 95 914 0 1 0.15 0.15 {}
L 4 100 940 120 940 {}
T {gb_dlo4} 95 934 0 1 0.15 0.15 {}
L 4 100 960 120 960 {}
T {g_din1} 95 954 0 1 0.15 0.15 {}
L 4 100 980 120 980 {}
T {gb_din1} 95 974 0 1 0.15 0.15 {}
L 4 100 1000 120 1000 {}
T {g_din2} 95 994 0 1 0.15 0.15 {}
L 4 100 1020 120 1020 {}
T {gb_din2} 95 1014 0 1 0.15 0.15 {}
L 4 100 1040 120 1040 {}
T {g_rout} 95 1034 0 1 0.15 0.15 {}
L 4 100 1060 120 1060 {}
T {gb_rout} 95 1054 0 1 0.15 0.15 {}
L 4 100 1080 120 1080 {}
T {g_rsum} 95 1074 0 1 0.15 0.15 {}
L 4 100 1100 120 1100 {}
T {gb_rsum} 95 1094 0 1 0.15 0.15 {}
L 4 100 1120 120 1120 {}
T {strobe} 95 1114 0 1 0.15 0.15 {}
L 4 100 1140 120 1140 {}
T {cmfb_p1} 95 1134 0 1 0.15 0.15 {}
L 4 100 1160 120 1160 {}
T {cmfb_p1b} 95 1154 0 1 0.15 0.15 {}
L 4 100 1180 120 1180 {}
T {cmfb_p2} 95 1174 0 1 0.15 0.15 {}
L 4 100 1200 120 1200 {}
T {cmfb_p2b} 95 1194 0 1 0.15 0.15 {}
L 4 100 1220 120 1220 {}
T {clk_seq} 95 1214 0 1 0.15 0.15 {}
L 4 -40 -40 -40 -20 {}
T {vdd} -48 -15 0 0 0.15 0.15 {}
L 4 40 -40 40 -20 {}
T {vss} 32 -15 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=clk dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=en_svcm1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=en_svcm2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=en_svcm3 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=en_svcm4 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=en_ssum1 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=en_ssum2 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=en_ssum3 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=en_ssum4 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=en_dout1 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=en_dout2 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=en_dout3 dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=en_dout4 dir=in}
B 5 -122.5 257.5 -117.5 262.5 {name=en_dhi1 dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=en_dhi2 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=en_dhi3 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=en_dhi4 dir=in}
B 5 -122.5 337.5 -117.5 342.5 {name=en_dcm1 dir=in}
B 5 -122.5 357.5 -117.5 362.5 {name=en_dcm2 dir=in}
B 5 -122.5 377.5 -117.5 382.5 {name=en_dcm3 dir=in}
B 5 -122.5 397.5 -117.5 402.5 {name=en_dcm4 dir=in}
B 5 -122.5 417.5 -117.5 422.5 {name=en_dlo1 dir=in}
B 5 -122.5 437.5 -117.5 442.5 {name=en_dlo2 dir=in}
B 5 -122.5 457.5 -117.5 462.5 {name=en_dlo3 dir=in}
B 5 -122.5 477.5 -117.5 482.5 {name=en_dlo4 dir=in}
B 5 -122.5 497.5 -117.5 502.5 {name=en_din1 dir=in}
B 5 -122.5 517.5 -117.5 522.5 {name=en_din2 dir=in}
B 5 -122.5 537.5 -117.5 542.5 {name=en_rout dir=in}
B 5 -122.5 557.5 -117.5 562.5 {name=en_rsum dir=in}
B 5 -122.5 577.5 -117.5 582.5 {name=en_strobe dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=g_svcm1 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=gb_svcm1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=g_svcm2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=gb_svcm2 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=g_svcm3 dir=out}
B 5 117.5 97.5 122.5 102.5 {name=gb_svcm3 dir=out}
B 5 117.5 117.5 122.5 122.5 {name=g_svcm4 dir=out}
B 5 117.5 137.5 122.5 142.5 {name=gb_svcm4 dir=out}
B 5 117.5 157.5 122.5 162.5 {name=g_ssum1 dir=out}
B 5 117.5 177.5 122.5 182.5 {name=gb_ssum1 dir=out}
B 5 117.5 197.5 122.5 202.5 {name=g_ssum2 dir=out}
B 5 117.5 217.5 122.5 222.5 {name=gb_ssum2 dir=out}
B 5 117.5 237.5 122.5 242.5 {name=g_ssum3 dir=out}
B 5 117.5 257.5 122.5 262.5 {name=gb_ssum3 dir=out}
B 5 117.5 277.5 122.5 282.5 {name=g_ssum4 dir=out}
B 5 117.5 297.5 122.5 302.5 {name=gb_ssum4 dir=out}
B 5 117.5 317.5 122.5 322.5 {name=g_dout1 dir=out}
B 5 117.5 337.5 122.5 342.5 {name=gb_dout1 dir=out}
B 5 117.5 357.5 122.5 362.5 {name=g_dout2 dir=out}
B 5 117.5 377.5 122.5 382.5 {name=gb_dout2 dir=out}
B 5 117.5 397.5 122.5 402.5 {name=g_dout3 dir=out}
B 5 117.5 417.5 122.5 422.5 {name=gb_dout3 dir=out}
B 5 117.5 437.5 122.5 442.5 {name=g_dout4 dir=out}
B 5 117.5 457.5 122.5 462.5 {name=gb_dout4 dir=out}
B 5 117.5 477.5 122.5 482.5 {name=g_dhi1 dir=out}
B 5 117.5 497.5 122.5 502.5 {name=gb_dhi1 dir=out}
B 5 117.5 517.5 122.5 522.5 {name=g_dhi2 dir=out}
B 5 117.5 537.5 122.5 542.5 {name=gb_dhi2 dir=out}
B 5 117.5 557.5 122.5 562.5 {name=g_dhi3 dir=out}
B 5 117.5 577.5 122.5 582.5 {name=gb_dhi3 dir=out}
B 5 117.5 597.5 122.5 602.5 {name=g_dhi4 dir=out}
B 5 117.5 617.5 122.5 622.5 {name=gb_dhi4 dir=out}
B 5 117.5 637.5 122.5 642.5 {name=g_dcm1 dir=out}
B 5 117.5 657.5 122.5 662.5 {name=gb_dcm1 dir=out}
B 5 117.5 677.5 122.5 682.5 {name=g_dcm2 dir=out}
B 5 117.5 697.5 122.5 702.5 {name=gb_dcm2 dir=out}
B 5 117.5 717.5 122.5 722.5 {name=g_dcm3 dir=out}
B 5 117.5 737.5 122.5 742.5 {name=gb_dcm3 dir=out}
B 5 117.5 757.5 122.5 762.5 {name=g_dcm4 dir=out}
B 5 117.5 777.5 122.5 782.5 {name=gb_dcm4 dir=out}
B 5 117.5 797.5 122.5 802.5 {name=g_dlo1 dir=out}
B 5 117.5 817.5 122.5 822.5 {name=gb_dlo1 dir=out}
B 5 117.5 837.5 122.5 842.5 {name=g_dlo2 dir=out}
B 5 117.5 857.5 122.5 862.5 {name=gb_dlo2 dir=out}
B 5 117.5 877.5 122.5 882.5 {name=g_dlo3 dir=out}
B 5 117.5 897.5 122.5 902.5 {name=gb_dlo3 dir=out}
B 5 117.5 917.5 122.5 922.5 {name=g_dlo4 dir=out}
B 5 117.5 937.5 122.5 942.5 {name=gb_dlo4 dir=out}
B 5 117.5 957.5 122.5 962.5 {name=g_din1 dir=out}
B 5 117.5 977.5 122.5 982.5 {name=gb_din1 dir=out}
B 5 117.5 997.5 122.5 1002.5 {name=g_din2 dir=out}
B 5 117.5 1017.5 122.5 1022.5 {name=gb_din2 dir=out}
B 5 117.5 1037.5 122.5 1042.5 {name=g_rout dir=out}
B 5 117.5 1057.5 122.5 1062.5 {name=gb_rout dir=out}
B 5 117.5 1077.5 122.5 1082.5 {name=g_rsum dir=out}
B 5 117.5 1097.5 122.5 1102.5 {name=gb_rsum dir=out}
B 5 117.5 1117.5 122.5 1122.5 {name=strobe dir=out}
B 5 117.5 1137.5 122.5 1142.5 {name=cmfb_p1 dir=out}
B 5 117.5 1157.5 122.5 1162.5 {name=cmfb_p1b dir=out}
B 5 117.5 1177.5 122.5 1182.5 {name=cmfb_p2 dir=out}
B 5 117.5 1197.5 122.5 1202.5 {name=cmfb_p2b dir=out}
B 5 117.5 1217.5 122.5 1222.5 {name=clk_seq dir=out}
B 5 -42.5 -42.5 -37.5 -37.5 {name=vdd dir=inout}
B 5 37.5 -42.5 42.5 -37.5 {name=vss dir=inout}
T {@symname} -95 -40 0 0 0.25 0.25 {}
T {@name} -95 1285 0 0 0.25 0.25 {}
