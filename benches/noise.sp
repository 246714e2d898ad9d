Input-referred noise estimate, amplify configuration

* The OTA's output noise in the amplify phase comes from .noise with the switches static. The
* post script adds the kT/C noise of the sampling capacitors and refers everything to the input.
* A lone unit capacitor gives the corner's unit capacitance, and a B-source the temperature.

.include build/xschem/bias.spice
.include build/xschem/comparator.spice
.include spice/mdac.spice
.include benches/mdac_static.spice

vhold hold 0 0
vwindow window 0 0
rinp vinp vcm 1k
rinn vinn vcm 1k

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
print unit_cap_f
noise v(outp,outn) vunit dec 20 1k 10g
setplot noise2
let ota_noise_v = onoise_total
print ota_noise_v
.endc
.end
