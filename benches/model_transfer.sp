* The DC servo closes the loop from the outputs to the summing nodes and settles the output at
* vtarget, so VX is what the OTA needs for that output. VX is at most a few hundred microvolts,
* hence the tight tolerances.

.include benches/mdac_static.spice

vhold hold 0 0
vwindow window 0 0
rinp vinp vcm 1k
rinn vinn vcm 1k

.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
set wr_singlescale

* Each half runs outward from the centre, so every point starts from its neighbour's solution.
* Started at -0.95 V, the sweep of an OTA that is short of gain stopped on a point it could not
* converge (ss_cold, hsa mode).
dc vtarget -0.05 -0.95 -0.1
let vo = v(outp)-v(outn)
let vx = v(sump)-v(sumn)
wrdata transfer.txt vo vx
set appendwrite
dc vtarget 0.05 0.95 0.1
let vo = v(outp)-v(outn)
let vx = v(sump)-v(sumn)
wrdata transfer.txt vo vx
.endc
.end
