* The plate-to-plate parasitics come from the extracted netlist, so this run gives the unit
* capacitance at the corner and each summing-node island: a current into each summing node with
* the outputs and every bottom plate at AC ground, first while pair A amplifies, then pair B.

.include benches/mdac_static.spice

vhold hold 0 0
vwindow window 0 0
rinp vinp vcm 1k
rinn vinn vcm 1k

* outputs at AC ground, open at DC
coutp_ground outp 0 1
coutn_ground outn 0 1

iislandp 0 sump dc 0 ac 1
iislandn 0 sumn dc 0 ac -1

vunit unit_in 0 dc 0 ac 1
xunit unit_in 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
btemp temp_probe 0 v=temper

.control
set num_threads=1
op
let temp_c = v(temp_probe)
print temp_c

ac lin 1 1meg 1meg
let unit_cap_f = mag(i(vunit))/(2*pi*1meg)
let island_a_p_f = 1/(2*pi*1meg*mag(v(sump)))
let island_a_n_f = 1/(2*pi*1meg*mag(v(sumn)))
let island_a_p_deg = 180/pi*ph(v(sump))
let island_a_n_deg = 180/pi*ph(-v(sumn))
print unit_cap_f island_a_p_f island_a_n_f island_a_p_deg island_a_n_deg

alter vpair dc=1
ac lin 1 1meg 1meg
let island_b_p_f = 1/(2*pi*1meg*mag(v(sump)))
let island_b_n_f = 1/(2*pi*1meg*mag(v(sumn)))
let island_b_p_deg = 180/pi*ph(v(sump))
let island_b_n_deg = 180/pi*ph(-v(sumn))
print island_b_p_f island_b_n_f island_b_p_deg island_b_n_deg
.endc
.end
