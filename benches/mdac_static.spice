* MDAC with static switches for the small-signal benches: references, bias, comparators as
* load and DC paths. The deck includes the cells and sets nodes hold (0 for amplify a1, 1 for
* hold) and window (1 opens every switch of C2, as in the switch window after a clock edge).
* The OTA outputs reach the outputs through sources of 0 V and 0 A, where the loop bench
* injects. The model's block runs alter vpair (1 when pair B amplifies), vdac2 (C2's DAC level
* in amplify, -1, 0 or +1) and vtarget.

vdd vdd 0 {vdd}
vcm_source vcm_source 0 {vdd/2}
rvcm vcm_source vcm 50
vrefp_source vrefp_source 0 {vdd/2+0.4}
vrefn_source vrefn_source 0 {vdd/2-0.4}
rvrefp vrefp_source vrefp 50
rvrefn vrefn_source vrefn 50
vqp vqp 0 {vdd/2+0.1}
vqn vqn 0 {vdd/2-0.1}
vstrobe strobe 0 0
vpair pair 0 0
vdac2 dac2 0 0

* switch gates
bg_svcm1 g_svcm1_source 0 v=v(vdd)*v(pair)
bgb_svcm1 gb_svcm1_source 0 v=v(vdd)*(1-v(pair))
rg_svcm1 g_svcm1_source g_svcm1 100
rgb_svcm1 gb_svcm1_source gb_svcm1 100
bg_svcm2 g_svcm2_source 0 v=v(vdd)*v(pair)
bgb_svcm2 gb_svcm2_source 0 v=v(vdd)*(1-v(pair))
rg_svcm2 g_svcm2_source g_svcm2 100
rgb_svcm2 gb_svcm2_source gb_svcm2 100
bg_svcm3 g_svcm3_source 0 v=v(vdd)*(1-v(pair))
bgb_svcm3 gb_svcm3_source 0 v=v(vdd)*v(pair)
rg_svcm3 g_svcm3_source g_svcm3 100
rgb_svcm3 gb_svcm3_source gb_svcm3 100
bg_svcm4 g_svcm4_source 0 v=v(vdd)*(1-v(pair))
bgb_svcm4 gb_svcm4_source 0 v=v(vdd)*v(pair)
rg_svcm4 g_svcm4_source g_svcm4 100
rgb_svcm4 gb_svcm4_source gb_svcm4 100
bg_ssum1 g_ssum1_source 0 v=v(vdd)*(1-v(pair))
bgb_ssum1 gb_ssum1_source 0 v=v(vdd)*v(pair)
rg_ssum1 g_ssum1_source g_ssum1 100
rgb_ssum1 gb_ssum1_source gb_ssum1 100
bg_ssum2 g_ssum2_source 0 v=v(vdd)*(1-v(pair))
bgb_ssum2 gb_ssum2_source 0 v=v(vdd)*v(pair)
rg_ssum2 g_ssum2_source g_ssum2 100
rgb_ssum2 gb_ssum2_source gb_ssum2 100
bg_ssum3 g_ssum3_source 0 v=v(vdd)*v(pair)
bgb_ssum3 gb_ssum3_source 0 v=v(vdd)*(1-v(pair))
rg_ssum3 g_ssum3_source g_ssum3 100
rgb_ssum3 gb_ssum3_source gb_ssum3 100
bg_ssum4 g_ssum4_source 0 v=v(vdd)*v(pair)
bgb_ssum4 gb_ssum4_source 0 v=v(vdd)*(1-v(pair))
rg_ssum4 g_ssum4_source g_ssum4 100
rgb_ssum4 gb_ssum4_source gb_ssum4 100
bg_dout1 g_dout1_source 0 v=v(vdd)
bgb_dout1 gb_dout1_source 0 v=0
rg_dout1 g_dout1_source g_dout1 100
rgb_dout1 gb_dout1_source gb_dout1 100
bg_dout2 g_dout2_source 0 v=v(vdd)*(1-v(pair))*v(hold)*(1-v(window))
bgb_dout2 gb_dout2_source 0 v=v(vdd)*(1-(1-v(pair))*v(hold)*(1-v(window)))
rg_dout2 g_dout2_source g_dout2 100
rgb_dout2 gb_dout2_source gb_dout2 100
bg_dout3 g_dout3_source 0 v=v(vdd)
bgb_dout3 gb_dout3_source 0 v=0
rg_dout3 g_dout3_source g_dout3 100
rgb_dout3 gb_dout3_source gb_dout3 100
bg_dout4 g_dout4_source 0 v=v(vdd)*v(pair)*v(hold)
bgb_dout4 gb_dout4_source 0 v=v(vdd)*(1-v(pair)*v(hold))
rg_dout4 g_dout4_source g_dout4 100
rgb_dout4 gb_dout4_source gb_dout4 100
bg_dhi1 g_dhi1_source 0 v=0
bgb_dhi1 gb_dhi1_source 0 v=v(vdd)
rg_dhi1 g_dhi1_source g_dhi1 100
rgb_dhi1 gb_dhi1_source gb_dhi1 100
bg_dhi2 g_dhi2_source 0 v=v(vdd)*(1-v(pair))*(1-v(hold))*max(0, v(dac2))*(1-v(window))
bgb_dhi2 gb_dhi2_source 0 v=v(vdd)*(1-(1-v(pair))*(1-v(hold))*max(0, v(dac2))*(1-v(window)))
rg_dhi2 g_dhi2_source g_dhi2 100
rgb_dhi2 gb_dhi2_source gb_dhi2 100
bg_dhi3 g_dhi3_source 0 v=0
bgb_dhi3 gb_dhi3_source 0 v=v(vdd)
rg_dhi3 g_dhi3_source g_dhi3 100
rgb_dhi3 gb_dhi3_source gb_dhi3 100
bg_dhi4 g_dhi4_source 0 v=0
bgb_dhi4 gb_dhi4_source 0 v=v(vdd)
rg_dhi4 g_dhi4_source g_dhi4 100
rgb_dhi4 gb_dhi4_source gb_dhi4 100
bg_dcm1 g_dcm1_source 0 v=0
bgb_dcm1 gb_dcm1_source 0 v=v(vdd)
rg_dcm1 g_dcm1_source g_dcm1 100
rgb_dcm1 gb_dcm1_source gb_dcm1 100
bg_dcm2 g_dcm2_source 0 v=v(vdd)*(v(pair)+(1-v(pair))*(1-v(hold))*(1-abs(v(dac2)))*(1-v(window)))
bgb_dcm2 gb_dcm2_source 0 v=v(vdd)*(1-v(pair))*(1-(1-v(hold))*(1-abs(v(dac2)))*(1-v(window)))
rg_dcm2 g_dcm2_source g_dcm2 100
rgb_dcm2 gb_dcm2_source gb_dcm2 100
bg_dcm3 g_dcm3_source 0 v=0
bgb_dcm3 gb_dcm3_source 0 v=v(vdd)
rg_dcm3 g_dcm3_source g_dcm3 100
rgb_dcm3 gb_dcm3_source gb_dcm3 100
bg_dcm4 g_dcm4_source 0 v=v(vdd)*((1-v(pair))+v(pair)*(1-v(hold)))
bgb_dcm4 gb_dcm4_source 0 v=v(vdd)*v(pair)*v(hold)
rg_dcm4 g_dcm4_source g_dcm4 100
rgb_dcm4 gb_dcm4_source gb_dcm4 100
bg_dlo1 g_dlo1_source 0 v=0
bgb_dlo1 gb_dlo1_source 0 v=v(vdd)
rg_dlo1 g_dlo1_source g_dlo1 100
rgb_dlo1 gb_dlo1_source gb_dlo1 100
bg_dlo2 g_dlo2_source 0 v=v(vdd)*(1-v(pair))*(1-v(hold))*max(0, -v(dac2))*(1-v(window))
bgb_dlo2 gb_dlo2_source 0 v=v(vdd)*(1-(1-v(pair))*(1-v(hold))*max(0, -v(dac2))*(1-v(window)))
rg_dlo2 g_dlo2_source g_dlo2 100
rgb_dlo2 gb_dlo2_source gb_dlo2 100
bg_dlo3 g_dlo3_source 0 v=0
bgb_dlo3 gb_dlo3_source 0 v=v(vdd)
rg_dlo3 g_dlo3_source g_dlo3 100
rgb_dlo3 gb_dlo3_source gb_dlo3 100
bg_dlo4 g_dlo4_source 0 v=0
bgb_dlo4 gb_dlo4_source 0 v=v(vdd)
rg_dlo4 g_dlo4_source g_dlo4 100
rgb_dlo4 gb_dlo4_source gb_dlo4 100
bg_din1 g_din1_source 0 v=0
bgb_din1 gb_din1_source 0 v=v(vdd)
rg_din1 g_din1_source g_din1 100
rgb_din1 gb_din1_source gb_din1 100
bg_din2 g_din2_source 0 v=0
bgb_din2 gb_din2_source 0 v=v(vdd)
rg_din2 g_din2_source g_din2 100
rgb_din2 gb_din2_source gb_din2 100
bg_rout g_rout_source 0 v=0
bgb_rout gb_rout_source 0 v=v(vdd)
rg_rout g_rout_source g_rout 100
rgb_rout gb_rout_source gb_rout 100
bg_rsum g_rsum_source 0 v=0
bgb_rsum gb_rsum_source 0 v=v(vdd)
rg_rsum g_rsum_source g_rsum 100
rgb_rsum gb_rsum_source gb_rsum 100

* CMFB phases held with p2 closed, the refresh capacitors on the sense capacitors
vp1 cmfb_p1 0 0
vp1b cmfb_p1b 0 {vdd}
vp2 cmfb_p2 0 {vdd}
vp2b cmfb_p2b 0 0

ibias vdd ibias 10u
xbias ibias vbn vbcn vbcp vbcm vdd 0 bias

xmdac vinp vinn outp outn drvp drvn sump sumn cmfb vrefp vrefn vcm
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b vbn vbcn vbcp vbcm vdd 0 mdac

* OTA outputs to the outputs: a voltage in series and a current into the output side
vinjp outp drvp dc 0 ac 0
vinjn outn drvn dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

xhigh outp outn vqp vqn strobe high high_b vdd 0 comparator
xlow outn outp vqp vqn strobe low low_b vdd 0 comparator

* DC paths, bench only: each summing node from a servo that holds its common mode at vcm and
* closes the differential loop at DC, so that the OTA's offset appears once at the outputs
* instead of driving them to a rail (and the all-off state is no solution), and cmfb from a
* common-mode servo. Open switches leak far more than 1 TOhm when hot, so these paths are
* 1 GH inductors instead, a short at DC and over 6 TOhm at 1 kHz. The differential servo
* settles the output at target.
vtarget target 0 0
bsump sump_dc 0 v=v(vcm)+0.5*(v(outp)-v(outn)-v(target))
bsumn sumn_dc 0 v=v(vcm)-0.5*(v(outp)-v(outn)-v(target))
lsump sump sump_dc 1e9
lsumn sumn sumn_dc 1e9
bcmset cmset 0 v=max(0, min(v(vdd), v(vbcm)+20*((v(outp)+v(outn))/2-v(vcm))))
lcmset cmset cmfb 1e9

