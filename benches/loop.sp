MDAC loop gains in amplify and hold, and the CMFB loop

* Middlebrook's double injection. The MDAC loop is broken where the output reaches C1
* and C2: the bench keeps dout1 and dout2 open and closes din1 and din2 instead, whose
* inputs it ties to the outputs through the probe, so the loading is that of dout1 and
* dout2 closed. The common-mode loops have no such point in the MDAC, so they are broken
* at the outputs of an ota and cmfb built up with the amplify load of one bit cycle. The
* break must cut the path through C1 and the input pair as well, because the tail's
* output resistance makes that path a positive common-mode loop above unity at DC.

.param broken=1
.include benches/mdac_static.spice

* 1 in hold, 0 in amplify
vhold hold 0 0

* differential probe between the outputs and the C1, C2 plates
vinjp vinp outp dc 0 ac 0
vinjn vinn outn dc 0 ac 0
iinjp 0 vinp dc 0 ac 0
iinjn 0 vinn dc 0 ac 0

* CMFB loop: ota and cmfb with one side of the amplify load each
ibias_cm vdd ibias_cm 10u
xbias_cm ibias_cm vbn_cm vbcn_cm vbcp_cm vbcm_cm vdd 0 bias
xota_cm sum_cm_p sum_cm_n drive_cm_p drive_cm_n sense_cm vbn_cm vbcn_cm vbcp_cm vdd 0 ota
xcmfb_cm out_cm_p out_cm_n sense_cm vcm vbcm_cm cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b vdd 0 cmfb
vinjcp out_cm_p drive_cm_p dc 0 ac 0
vinjcn out_cm_n drive_cm_n dc 0 ac 0
iinjcp 0 out_cm_p dc 0 ac 0
iinjcn 0 out_cm_n dc 0 ac 0
bcmset_cm cmset_cm 0 v=max(0, min(v(vdd), v(vbcm_cm)+20*((v(out_cm_p)+v(out_cm_n))/2-v(vcm))))
lcmset_cm cmset_cm sense_cm 1e9
vhigh vdd_g 0 {vdd}
vlow vss_g 0 0
xc1a_p top1_cm_p bot1_cm_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1b_p top1_cm_p bot1_cm_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2a_p top2_cm_p bot2_cm_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2b_p top2_cm_p bot2_cm_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3a_p top3_cm_p bot3_cm_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3b_p top3_cm_p bot3_cm_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xdout1_p bot1_cm_p out_cm_p vdd_g vss_g vdd 0 tgate
xssum1_p top1_cm_p sum_cm_p vdd_g vss_g vdd 0 tgate
xssum2_p top2_cm_p sum_cm_p vdd_g vss_g vdd 0 tgate
xdcm2_p bot2_cm_p vcm vdd_g vss_g vdd 0 tgate
xdout3_p bot3_cm_p out_cm_p vdd_g vss_g vdd 0 tgate
xsvcm3_p top3_cm_p vcm vdd_g vss_g vdd 0 tgate
lsum_cm_p sum_cm_p vcm 1e9
xc1a_n top1_cm_n bot1_cm_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1b_n top1_cm_n bot1_cm_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2a_n top2_cm_n bot2_cm_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2b_n top2_cm_n bot2_cm_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3a_n top3_cm_n bot3_cm_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3b_n top3_cm_n bot3_cm_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xdout1_n bot1_cm_n out_cm_n vdd_g vss_g vdd 0 tgate
xssum1_n top1_cm_n sum_cm_n vdd_g vss_g vdd 0 tgate
xssum2_n top2_cm_n sum_cm_n vdd_g vss_g vdd 0 tgate
xdcm2_n bot2_cm_n vcm vdd_g vss_g vdd 0 tgate
xdout3_n bot3_cm_n out_cm_n vdd_g vss_g vdd 0 tgate
xsvcm3_n top3_cm_n vcm vdd_g vss_g vdd 0 tgate
lsum_cm_n sum_cm_n vcm 1e9
* open switches on the summing nodes and outputs
xoff_sum_p sum_cm_p vcm vss_g vdd_g vdd 0 tgate
xoff_sum_n sum_cm_n vcm vss_g vdd_g vdd 0 tgate
xoff_out_p out_cm_p vcm vss_g vdd_g vdd 0 tgate
xoff_out_n out_cm_n vcm vss_g vdd_g vdd 0 tgate
xhigh_cm out_cm_p out_cm_n vqp vqn strobe high_cm high_cm_b vdd 0 comparator
xlow_cm out_cm_n out_cm_p vqp vqn strobe low_cm low_cm_b vdd 0 comparator
csum_cm_p sum_cm_p 0 20f
csum_cm_n sum_cm_n 0 20f
cout_cm_p out_cm_p 0 30f
cout_cm_n out_cm_n 0 30f
csense_cm sense_cm 0 5f

.control
set num_threads=1
save outp outn vinp vinn out_cm_p out_cm_n drive_cm_p drive_cm_n vinjp#branch vinjn#branch vinjcp#branch vinjcn#branch

* amplify: voltage, then current injection
alter vinjp ac=1
alter vinjn ac=-1
alter vinjcp ac=1
alter vinjcn ac=1
ac dec 40 1k 3g
let tv = -(v(outp)-v(outn))/(v(vinp)-v(vinn))
let tv_cm = -(v(drive_cm_p)+v(drive_cm_n))/(v(out_cm_p)+v(out_cm_n))
alter vinjp ac=0
alter vinjn ac=0
alter vinjcp ac=0
alter vinjcn ac=0
alter iinjp ac=1
alter iinjn ac=-1
alter iinjcp ac=1
alter iinjcn ac=1
ac dec 40 1k 3g
let ia = i(vinjp)-i(vinjn)
let ti = ia/(2-ia)
let ia_cm = i(vinjcp)+i(vinjcn)
let ti_cm = ia_cm/(2-ia_cm)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let t_cm = (ac1.tv_cm*ti_cm-1)/(ac1.tv_cm+ti_cm+2)
wrdata loop_amplify.txt real(t) imag(t)
wrdata loop_cm.txt real(t_cm) imag(t_cm)

* hold
alter vhold dc=1
alter iinjp ac=0
alter iinjn ac=0
alter iinjcp ac=0
alter iinjcn ac=0
alter vinjp ac=1
alter vinjn ac=-1
ac dec 40 1k 3g
let tv = -(v(outp)-v(outn))/(v(vinp)-v(vinn))
alter vinjp ac=0
alter vinjn ac=0
alter iinjp ac=1
alter iinjn ac=-1
ac dec 40 1k 3g
let ia = i(vinjp)-i(vinjn)
let ti = ia/(2-ia)
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
wrdata loop_hold.txt real(t) imag(t)
.endc
.end
