Rejection of supply ripple at the differential output, hold configuration

* The ripple reaches the differential output only through mismatch, so the row runs
* mismatch samples. Switches and CMFB phases are static, as in the loop bench.

.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include spice/mdac.spice
.include benches/mdac_static.spice

vhold hold 0 1
vwindow window 0 0
rinp vinp vcm 1k
rinn vinn vcm 1k

.control
set num_threads=1
alter vdd ac=1
save outp outn vdd sump sumn
ac lin 3 0.9meg 1.1meg
let ripple_diff = mag(v(outp)-v(outn))
let ripple_supply = mag(v(vdd))
let ripple_common = mag(v(outp)+v(outn))/2
let ripple_sum = mag(v(sump)-v(sumn))
let ripple_sum_common = mag(v(sump)+v(sumn))/2
meas ac ripple_out find ripple_diff at=1meg
meas ac ripple_in find ripple_supply at=1meg
meas ac ripple_cm find ripple_common at=1meg
meas ac ripple_sum_dm find ripple_sum at=1meg
meas ac ripple_sum_cm find ripple_sum_common at=1meg
.endc
.end
