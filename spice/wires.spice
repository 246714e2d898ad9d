* Estimated wire loads of the schematic levels. The MDAC core is drawn, so its loads serve only
* the averaging bench, which builds two MDACs from their schematic parts.

* MDAC core: summing nodes, outputs and CMFB node
.subckt mdac_wires sump sumn outp outn cmfb vss
csump sump vss 20f
csumn sumn vss 20f
coutp outp vss 30f
coutn outn vss 30f
ccmfb cmfb vss 5f
.ends mdac_wires

* Top level: gate lines across the switch array, clocks and decisions
.subckt areflip_wires
+ g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
+ g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
+ g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
+ g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
+ g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
+ g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
+ g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
+ strobe cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b clk_seq hi lo vss
cg_svcm1 g_svcm1 vss 15f
cgb_svcm1 gb_svcm1 vss 15f
cg_svcm2 g_svcm2 vss 15f
cgb_svcm2 gb_svcm2 vss 15f
cg_svcm3 g_svcm3 vss 15f
cgb_svcm3 gb_svcm3 vss 15f
cg_svcm4 g_svcm4 vss 15f
cgb_svcm4 gb_svcm4 vss 15f
cg_ssum1 g_ssum1 vss 15f
cgb_ssum1 gb_ssum1 vss 15f
cg_ssum2 g_ssum2 vss 15f
cgb_ssum2 gb_ssum2 vss 15f
cg_ssum3 g_ssum3 vss 15f
cgb_ssum3 gb_ssum3 vss 15f
cg_ssum4 g_ssum4 vss 15f
cgb_ssum4 gb_ssum4 vss 15f
cg_dout1 g_dout1 vss 15f
cgb_dout1 gb_dout1 vss 15f
cg_dout2 g_dout2 vss 15f
cgb_dout2 gb_dout2 vss 15f
cg_dout3 g_dout3 vss 15f
cgb_dout3 gb_dout3 vss 15f
cg_dout4 g_dout4 vss 15f
cgb_dout4 gb_dout4 vss 15f
cg_dhi1 g_dhi1 vss 15f
cgb_dhi1 gb_dhi1 vss 15f
cg_dhi2 g_dhi2 vss 15f
cgb_dhi2 gb_dhi2 vss 15f
cg_dhi3 g_dhi3 vss 15f
cgb_dhi3 gb_dhi3 vss 15f
cg_dhi4 g_dhi4 vss 15f
cgb_dhi4 gb_dhi4 vss 15f
cg_dcm1 g_dcm1 vss 15f
cgb_dcm1 gb_dcm1 vss 15f
cg_dcm2 g_dcm2 vss 15f
cgb_dcm2 gb_dcm2 vss 15f
cg_dcm3 g_dcm3 vss 15f
cgb_dcm3 gb_dcm3 vss 15f
cg_dcm4 g_dcm4 vss 15f
cgb_dcm4 gb_dcm4 vss 15f
cg_dlo1 g_dlo1 vss 15f
cgb_dlo1 gb_dlo1 vss 15f
cg_dlo2 g_dlo2 vss 15f
cgb_dlo2 gb_dlo2 vss 15f
cg_dlo3 g_dlo3 vss 15f
cgb_dlo3 gb_dlo3 vss 15f
cg_dlo4 g_dlo4 vss 15f
cgb_dlo4 gb_dlo4 vss 15f
cg_din1 g_din1 vss 15f
cgb_din1 gb_din1 vss 15f
cg_din2 g_din2 vss 15f
cgb_din2 gb_din2 vss 15f
cg_rout g_rout vss 15f
cgb_rout gb_rout vss 15f
cg_rsum g_rsum vss 15f
cgb_rsum gb_rsum vss 15f
cstrobe strobe vss 15f
cp1 cmfb_p1 vss 10f
cp1b cmfb_p1b vss 10f
cp2 cmfb_p2 vss 10f
cp2b cmfb_p2b vss 10f
cclk_seq clk_seq vss 20f
chi hi vss 10f
clo lo vss 10f
.ends areflip_wires
