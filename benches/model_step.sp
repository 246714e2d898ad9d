* The MDAC holds 0 V with C1 and C2 in feedback. At 10 ns C2's switches open for 5 ns, as in
* the switch window, and then take its bottom plates to the low reference, so pair A amplifies
* with D = -1 and the output steps by +0.8 V.

.include benches/mdac_static.spice

vhold hold 0 pwl(0 1 11n 1 11.2n 0)
vwindow window 0 pwl(0 0 10n 0 10.2n 1 15n 1 15.2n 0)
rinp vinp vcm 1k
rinn vinn vcm 1k

* Every node gets 1 fF to ground. With none, and with 1 aF or 0.1 fF, the transient stopped at
* one corner or another at its first time point (timestep too small at vcm), and with the
* cascode-bias fault more often. 1 fF lets every corner run, with and without the fault, and
* makes tau 1 to 2.5 % longer than 1 aF did.
.option reltol=1e-4 cshunt=1e-15

.control
set num_threads=1
set wr_singlescale
alter vdac2 dc=-1
tran 0.05n 135n 0 0.25n
let vo = v(outp)-v(outn)
linearize vo
wrdata step.txt vo
.endc
.end
