* Extracted core with one unit of C4 missing on the n side
.subckt mdac sump sumn outp outn vss
X0 xarray_top1_p xarray_bot1_p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X1 xarray_top1_p xarray_bot1_p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X2 xarray_top2_p xarray_bot2_p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X3 xarray_top2_p xarray_bot2_p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X4 xarray_top3_p xarray_bot3_p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X5 xarray_top3_p xarray_bot3_p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X6 xarray_top4_p xarray_bot4_p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X7 xarray_top4_p xarray_bot4_p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X8 xarray_top1_n xarray_bot1_n sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X9 xarray_top1_n xarray_bot1_n sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X10 xarray_top2_n xarray_bot2_n sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X11 xarray_top2_n xarray_bot2_n sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X12 xarray_top3_n xarray_bot3_n sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X13 xarray_top3_n xarray_bot3_n sky130_fd_pr__cap_mim_m3_1 l=7.75
+ w=7.75
X14 xarray_top4_n xarray_bot4_n sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X16 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
Cw0 xarray_bot1_p xarray_top1_p 12f
Cw1 xarray_top1_p xarray_bot1_p 0.5f
Cw2 xarray_top1_n xarray_bot1_n 11.5f
Cw3 xarray_top2_p xarray_bot2_p 10f
Cw4 xarray_top2_n xarray_bot2_n 10f
Cw5 xarray_top3_p xarray_bot3_p 9f
Cw6 xarray_top3_n xarray_bot3_n 12f
Cw7 xarray_top1_p xarray_bot2_p 3f
Cw8 sump outp 0.01f
Cw9 sumn outn 0.02f
.ends mdac
