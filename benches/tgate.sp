Transmission gate on-resistance over vcm +-0.45 V

.include build/xschem/tgate.spice

vdd vdd 0 {vdd}
vg g 0 {vdd}
vgb gb 0 0
vmid mid 0 {vdd/2}
vside a mid 0
vsense a sense 0
xdut sense far g gb vdd 0 tgate
bfar far 0 v=v(a)-1m

.control
set num_threads=1
dc vside -0.45 0.45 0.01
let ron_kohm = 1m/abs(i(vsense))/1k
meas dc ron_max_kohm max ron_kohm
meas dc ron_vcm_kohm find ron_kohm at=0
.endc
.end
