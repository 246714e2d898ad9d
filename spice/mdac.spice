* Areflip MDAC: OTA, CMFB, the two ping-pong capacitor pairs and their switches

* Each 250 fF capacitor is two cap_mim_m3_1 units of 7.75 x 7.75 um (2 fF/um2 over
* 7.9 x 7.9 um after the kit's edge term). The top plate (c0) faces the summing node
* because the bottom plate carries the larger substrate parasitic. The array's w1 to w4 set the
* unit size of C1 to C4 so that a bench can make a pair unequal; they stay equal in the product.
* The OTA's outputs (drvp, drvn) are ports apart from the outputs that the capacitors and the
* CMFB see (outp, outn), and the summing nodes and cmfb are ports too, so that a bench can break
* the loops at the OTA outputs and reach the floating nodes with DC paths. The level above joins
* drvp to outp and drvn to outn.

.subckt mdac vinp vinn outp outn drvp drvn sump sumn cmfb vrefp vrefn vcm
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b vbn vbcn vbcp vbcm vdd vss

xota sump sumn drvp drvn cmfb vbn vbcn vbcp vdd vss ota
xcmfb outp outn cmfb vcm vbcm cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b vdd vss cmfb
xarray vinp vinn sump sumn outp outn vrefp vrefn vcm
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ vdd vss mdac_array
.ends mdac

* Capacitors and switches. They are a subcircuit of their own so that a bench can open the
* loop between the summing nodes and the OTA inputs.
.subckt mdac_array vinp vinn sump sumn outp outn vrefp vrefn vcm
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ vdd vss w1=7.75 w2=7.75 w3=7.75 w4=7.75

* Pair A, p side
xc1a_p top1_p bot1_p sky130_fd_pr__cap_mim_m3_1 w={w1} l={w1}
xc1b_p top1_p bot1_p sky130_fd_pr__cap_mim_m3_1 w={w1} l={w1}
xc2a_p top2_p bot2_p sky130_fd_pr__cap_mim_m3_1 w={w2} l={w2}
xc2b_p top2_p bot2_p sky130_fd_pr__cap_mim_m3_1 w={w2} l={w2}

* Pair B, p side
xc3a_p top3_p bot3_p sky130_fd_pr__cap_mim_m3_1 w={w3} l={w3}
xc3b_p top3_p bot3_p sky130_fd_pr__cap_mim_m3_1 w={w3} l={w3}
xc4a_p top4_p bot4_p sky130_fd_pr__cap_mim_m3_1 w={w4} l={w4}
xc4b_p top4_p bot4_p sky130_fd_pr__cap_mim_m3_1 w={w4} l={w4}

* Pair A, n side
xc1a_n top1_n bot1_n sky130_fd_pr__cap_mim_m3_1 w={w1} l={w1}
xc1b_n top1_n bot1_n sky130_fd_pr__cap_mim_m3_1 w={w1} l={w1}
xc2a_n top2_n bot2_n sky130_fd_pr__cap_mim_m3_1 w={w2} l={w2}
xc2b_n top2_n bot2_n sky130_fd_pr__cap_mim_m3_1 w={w2} l={w2}

* Pair B, n side
xc3a_n top3_n bot3_n sky130_fd_pr__cap_mim_m3_1 w={w3} l={w3}
xc3b_n top3_n bot3_n sky130_fd_pr__cap_mim_m3_1 w={w3} l={w3}
xc4a_n top4_n bot4_n sky130_fd_pr__cap_mim_m3_1 w={w4} l={w4}
xc4b_n top4_n bot4_n sky130_fd_pr__cap_mim_m3_1 w={w4} l={w4}

* Summing-side plates, p side
xsvcm1_p top1_p vcm g_svcm1 gb_svcm1 vdd vss tgate
xsvcm2_p top2_p vcm g_svcm2 gb_svcm2 vdd vss tgate
xsvcm3_p top3_p vcm g_svcm3 gb_svcm3 vdd vss tgate
xsvcm4_p top4_p vcm g_svcm4 gb_svcm4 vdd vss tgate
xssum1_p top1_p sump g_ssum1 gb_ssum1 vdd vss tgate
xssum2_p top2_p sump g_ssum2 gb_ssum2 vdd vss tgate
xssum3_p top3_p sump g_ssum3 gb_ssum3 vdd vss tgate
xssum4_p top4_p sump g_ssum4 gb_ssum4 vdd vss tgate

* Summing-side plates, n side
xsvcm1_n top1_n vcm g_svcm1 gb_svcm1 vdd vss tgate
xsvcm2_n top2_n vcm g_svcm2 gb_svcm2 vdd vss tgate
xsvcm3_n top3_n vcm g_svcm3 gb_svcm3 vdd vss tgate
xsvcm4_n top4_n vcm g_svcm4 gb_svcm4 vdd vss tgate
xssum1_n top1_n sumn g_ssum1 gb_ssum1 vdd vss tgate
xssum2_n top2_n sumn g_ssum2 gb_ssum2 vdd vss tgate
xssum3_n top3_n sumn g_ssum3 gb_ssum3 vdd vss tgate
xssum4_n top4_n sumn g_ssum4 gb_ssum4 vdd vss tgate

* DAC-side plates, p side (high reference vrefp)
xdout1_p bot1_p outp g_dout1 gb_dout1 vdd vss tgate
xdout2_p bot2_p outp g_dout2 gb_dout2 vdd vss tgate
xdout3_p bot3_p outp g_dout3 gb_dout3 vdd vss tgate
xdout4_p bot4_p outp g_dout4 gb_dout4 vdd vss tgate
xdhi1_p bot1_p vrefp g_dhi1 gb_dhi1 vdd vss tgate
xdhi2_p bot2_p vrefp g_dhi2 gb_dhi2 vdd vss tgate
xdhi3_p bot3_p vrefp g_dhi3 gb_dhi3 vdd vss tgate
xdhi4_p bot4_p vrefp g_dhi4 gb_dhi4 vdd vss tgate
xdcm1_p bot1_p vcm g_dcm1 gb_dcm1 vdd vss tgate
xdcm2_p bot2_p vcm g_dcm2 gb_dcm2 vdd vss tgate
xdcm3_p bot3_p vcm g_dcm3 gb_dcm3 vdd vss tgate
xdcm4_p bot4_p vcm g_dcm4 gb_dcm4 vdd vss tgate
xdlo1_p bot1_p vrefn g_dlo1 gb_dlo1 vdd vss tgate
xdlo2_p bot2_p vrefn g_dlo2 gb_dlo2 vdd vss tgate
xdlo3_p bot3_p vrefn g_dlo3 gb_dlo3 vdd vss tgate
xdlo4_p bot4_p vrefn g_dlo4 gb_dlo4 vdd vss tgate
xdin1_p bot1_p vinp g_din1 gb_din1 vdd vss tgate
xdin2_p bot2_p vinp g_din2 gb_din2 vdd vss tgate

* DAC-side plates, n side (high reference vrefn)
xdout1_n bot1_n outn g_dout1 gb_dout1 vdd vss tgate
xdout2_n bot2_n outn g_dout2 gb_dout2 vdd vss tgate
xdout3_n bot3_n outn g_dout3 gb_dout3 vdd vss tgate
xdout4_n bot4_n outn g_dout4 gb_dout4 vdd vss tgate
xdhi1_n bot1_n vrefn g_dhi1 gb_dhi1 vdd vss tgate
xdhi2_n bot2_n vrefn g_dhi2 gb_dhi2 vdd vss tgate
xdhi3_n bot3_n vrefn g_dhi3 gb_dhi3 vdd vss tgate
xdhi4_n bot4_n vrefn g_dhi4 gb_dhi4 vdd vss tgate
xdcm1_n bot1_n vcm g_dcm1 gb_dcm1 vdd vss tgate
xdcm2_n bot2_n vcm g_dcm2 gb_dcm2 vdd vss tgate
xdcm3_n bot3_n vcm g_dcm3 gb_dcm3 vdd vss tgate
xdcm4_n bot4_n vcm g_dcm4 gb_dcm4 vdd vss tgate
xdlo1_n bot1_n vrefp g_dlo1 gb_dlo1 vdd vss tgate
xdlo2_n bot2_n vrefp g_dlo2 gb_dlo2 vdd vss tgate
xdlo3_n bot3_n vrefp g_dlo3 gb_dlo3 vdd vss tgate
xdlo4_n bot4_n vrefp g_dlo4 gb_dlo4 vdd vss tgate
xdin1_n bot1_n vinn g_din1 gb_din1 vdd vss tgate
xdin2_n bot2_n vinn g_din2 gb_din2 vdd vss tgate

* Resets to vcm during tracking
xrout_p outp vcm g_rout gb_rout vdd vss tgate
xrout_n outn vcm g_rout gb_rout vdd vss tgate
xrsum_p sump vcm g_rsum gb_rsum vdd vss tgate
xrsum_n sumn vcm g_rsum gb_rsum vdd vss tgate
.ends mdac_array
