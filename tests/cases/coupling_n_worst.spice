* extracted core with known couplings, the n side worst
.subckt mdac sump sumn outp outn drvp drvn vss
Cw0 sump outp 0.01f
Cw1 drvp sump 2e-17
Cw2 xarray_top1_p xarray_bot3_p 0.05f
Cw3 xarray_top3_p outp 1e-16
Cw4 sumn outn 0.2f
Cw5 sump vss 10f
Cw6 xarray_top1_n xarray_top3_n 1f
.ends
