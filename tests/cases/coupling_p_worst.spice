* extracted core with known couplings, the p side worst
.subckt mdac sump sumn outp outn drvp drvn vss
Cw0 sumn outn 0.01f
Cw1 drvn sumn 2e-17
Cw2 xarray_top1_n xarray_bot3_n 0.05f
Cw3 xarray_top3_n outn 1e-16
Cw4 sump outp 0.2f
Cw5 sumn vss 10f
Cw6 xarray_top1_p xarray_top3_p 1f
.ends
