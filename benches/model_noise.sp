* OTA output noise in amplify, as the noise bench reads it

.include benches/mdac_static.spice

vhold hold 0 0
vwindow window 0 0
rinp vinp vcm 1k
rinn vinn vcm 1k
vreference reference 0 dc 0 ac 1
rreference reference 0 1k

.control
set num_threads=1
noise v(outp,outn) vreference dec 20 1k 10g
setplot noise2
let ota_noise_v = onoise_total
print ota_noise_v
.endc
.end
