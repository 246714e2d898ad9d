OTA input offset with its bias and CMFB

.include build/xschem/ota.spice
.include build/xschem/cmfb.spice

* A bench amplifier feeds a tenth of the differential output back to the inputs, so the
* OTA settles with its inputs 0.1 % short of the offset that balances its outputs.

vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias vbn vbcn vbcp vbcm vdd 0 bias
vcm vcm 0 {vdd/2}

* CMFB phases: p1 after the switch window until the falling edge, p2 in the second half
vp1 p1_source 0 pulse(0 {vdd} 8n 0.2n 0.2n 40n 100n)
vp1b p1b_source 0 pulse({vdd} 0 8n 0.2n 0.2n 40n 100n)
vp2 p2_source 0 pulse(0 {vdd} 55n 0.2n 0.2n 43n 100n)
vp2b p2b_source 0 pulse({vdd} 0 55n 0.2n 0.2n 43n 100n)
rp1 p1_source p1 100
rp1b p1b_source p1b 100
rp2 p2_source p2 100
rp2b p2b_source p2b 100

* feedback of 0.1
bfeedp inp 0 v=v(vcm)+0.05*(v(outp)-v(outn))
bfeedn inn 0 v=v(vcm)-0.05*(v(outp)-v(outn))

xota inp inn outp outn cmfb vbn vbcn vbcp vdd 0 ota
xcmfb outp outn cmfb vcm vbcm p1 p1b p2 p2b vdd 0 cmfb

* sampling capacitor and comparator load
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

.control
set num_threads=1
save inp inn outp outn vcm
tran 0.5n 4u
let input_difference = v(inp)-v(inn)
let output_common = (v(outp)+v(outn))/2
meas tran offset_v avg input_difference from=3.5u to=4u
meas tran output_cm avg output_common from=3.5u to=4u
meas tran vcm_level avg v(vcm) from=3.5u to=4u
.endc
.end
